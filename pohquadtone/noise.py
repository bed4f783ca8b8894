"""Noise densities and phase-noise estimate"""

import math
from pathlib import Path

import numpy as np

from .measure import MeasurementError

BOLTZMANN = 1.380649e-23
# ISF of a node whose waveform is a sine, Gamma = -sin(phase)
GAMMA_RMS_SQUARED = 0.5
GLOBAL_NETS = {"vdd", "vss", "vmid", "z", "x", "w", "fsel0", "fsel1", "fsel2"}
BLOCK_PREFIXES = (("xvdga_xgma_", "gmA"), ("xvdga_xgmb_", "gmB"), ("xvdga_xgmc_", "gmC"),
                  ("ib_a", "gmA"), ("ib_b", "gmB"), ("ib_c", "gmC"), ("xc1_", "C1 array"), ("xc2_", "C2 array"))


def read_raw(path):
    """Read a real ASCII ngspice rawfile into a dict of arrays by vector name."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"{path} does not exist")
    lines = path.read_text(errors="replace").splitlines()
    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError) as error:
        raise MeasurementError(f"{path}: no variable or point count in the header") from error
    if header.get("Flags", "real") != "real":
        raise MeasurementError(f"{path}: only real rawfiles are read, not {header.get('Flags')}")
    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 2:
            raise MeasurementError(f"{path}: unreadable variable line {line[:60]!r}")
        names.append(fields[1])
    values_at = index + 1 + count
    if values_at >= len(lines) or not lines[values_at].startswith("Values:"):
        raise MeasurementError(f"{path}: no Values section after {count} variables")

    # each point is its index and first value, then one value a line
    numbers = []
    for line in lines[values_at + 1:]:
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1]))
        except ValueError as error:
            raise MeasurementError(f"{path}: unreadable value {line[:60]!r}") from error
    if len(numbers) != count * points:
        raise MeasurementError(f"{path}: {len(numbers)} values, expected {count * points}")
    data = np.array(numbers).reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    return {name: data[:, column] for column, name in enumerate(names)}


def density_at(frequency, density, at):
    """Power density at frequency `at`, interpolated on log scales."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or len(frequency) < 2:
        raise MeasurementError("a spectrum needs matching frequency and density arrays of two points or more")
    if np.any(np.diff(frequency) <= 0) or np.any(frequency <= 0):
        raise MeasurementError("spectrum frequencies must be positive and increasing")
    if np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise MeasurementError("a noise density must be positive and finite")
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasurementError(f"{at:g} Hz lies outside the spectrum, {frequency[0]:g} to {frequency[-1]:g} Hz")
    return math.exp(np.interp(math.log(at), np.log(frequency), np.log(density)))


def flicker_corner(frequency, density):
    """Corner of a current noise fitted as white + K/f, in Hz; returns (corner, white, K).

    The fit weighs every point by its own density, so the low end and the floor count alike.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or len(frequency) < 3:
        raise MeasurementError("a corner fit needs matching arrays of three points or more")
    if np.any(frequency <= 0) or np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise MeasurementError("a corner fit needs positive frequencies and densities")
    matrix = np.column_stack([np.ones_like(frequency), 1 / frequency]) / density[:, None]
    (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones_like(frequency), rcond=None)
    if white <= 0:
        raise MeasurementError("the fitted white floor is not positive")
    if flicker <= 0:
        return 0.0, white, 0.0
    return flicker / white, white, flicker


def phase_noise_dbc(offset_hz, sources):
    """Single-sideband phase noise in the 1/f^2 region, dBc/Hz.

    `sources` holds (density in A^2/Hz at the carrier, charge swing q_max in C) a node, each with a
    sinusoidal ISF. L = sum of Gamma_rms^2 * density / (2 * q_max^2 * (2 pi offset)^2).
    """
    if offset_hz <= 0:
        raise MeasurementError("the offset must be positive")
    if not sources:
        raise MeasurementError("no noise source given")
    total = 0.0
    for density, charge in sources:
        if not (density > 0 and charge > 0 and math.isfinite(density) and math.isfinite(charge)):
            raise MeasurementError(f"a source needs a positive density and charge, not {density!r}, {charge!r}")
        total += GAMMA_RMS_SQUARED * density / (2 * charge ** 2 * (2 * math.pi * offset_hz) ** 2)
    return 10 * math.log10(total)


def thermal_resistance(density, temp_c):
    """Resistance whose 4kT/R equals a current noise density, in ohm."""
    if density <= 0:
        raise MeasurementError("a noise density must be positive")
    return 4 * BOLTZMANN * (temp_c + 273.15) / density


def device_blocks(netlist_text, subcircuit="qosc_core"):
    """Block of every device in one subcircuit of a flat netlist, found through its private nets."""
    lines = []
    inside = False
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == subcircuit:
            inside = True
        elif head.startswith(".ends"):
            inside = False
        elif inside and head[0] in "xmr" and "cap_mim" not in line:
            lines.append(words)
    if not lines:
        raise MeasurementError(f"no devices in subcircuit {subcircuit}")

    # join the private nets of each device, then name every group by its labelled nets
    parent = {}

    def root(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    devices = {}
    for words in lines:
        fields = [word for word in words[1:] if "=" not in word]
        model, private = fields[-1], [net for net in fields[:-1] if net.lower() not in GLOBAL_NETS]
        devices[words[0].lower()] = (model, private)
        for net in private:
            parent[root(net)] = root(private[0])
    labels = {}
    for net in list(parent):
        for prefix, block in BLOCK_PREFIXES:
            if net.lower().startswith(prefix):
                labels.setdefault(root(net), set()).add(block)

    # R1 is the only resistor outside the transconductors
    blocks = {}
    for name, (model, private) in devices.items():
        found = labels.get(root(private[0]), set()) if private else set()
        if len(found) == 1:
            blocks[name] = next(iter(found))
        elif found:
            blocks[name] = "shared"
        elif private and "res_high_po" in model:
            blocks[name] = "R1"
        else:
            blocks[name] = "other"
    return blocks


def read_figures(path):
    """Figures a bench printed as "name = number", the last value of each name."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"{path} does not exist")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        name, sign, value = line.partition(" = ")
        if not sign or " " in name.strip() or not name.strip():
            continue
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            continue
    return figures


def resonance(frequency, matrix):
    """Frequency where the admittance seen at z with x and w free turns real, and its conductance there.

    `matrix` holds the admittance matrix of z, x and w at each frequency. A negative conductance grows.
    """
    frequency = np.asarray(frequency, dtype=float)
    matrix = np.asarray(matrix, dtype=complex)
    if matrix.shape != (len(frequency), 3, 3) or len(frequency) < 2:
        raise MeasurementError("an admittance sweep needs a 3 by 3 matrix at each of two frequencies or more")
    rest = [1, 2]
    seen = np.array([Y[0, 0] - Y[0, rest] @ np.linalg.solve(Y[np.ix_(rest, rest)], Y[rest, 0]) for Y in matrix])
    crossing = np.nonzero(np.diff(seen.imag >= 0))[0]
    if len(crossing) != 1:
        raise MeasurementError(f"{len(crossing)} resonances between {frequency[0]:g} and {frequency[-1]:g} Hz, "
                               "one expected")
    index = crossing[0]
    share = -seen.imag[index] / (seen.imag[index + 1] - seen.imag[index])
    found = frequency[index] + share * (frequency[index + 1] - frequency[index])
    conductance = seen.real[index] + share * (seen.real[index + 1] - seen.real[index])
    return found, conductance


def block_spectra(vectors, block_of):
    """Power spectra summed by block from the per-device vectors of a noise1 plot."""
    sums = {}
    for vector, values in vectors.items():
        parts = vector.split(".")

        # keep device totals only, which carry no generator suffix
        if vector.startswith("onoise.m.") and len(parts) == 5:
            top, instance = parts[2], parts[3]
        elif vector.startswith("onoise_r.") and len(parts) == 5 and parts[4] in ("rbody", "rhead"):
            top, instance = parts[1], parts[2]
        elif vector.startswith("onoise_r") and len(parts) == 1 and not vector.endswith(("_1overf", "_thermal")):
            top, instance = "", vector
        else:
            continue
        block = block_of.get(instance, "other") if top == "xcore" else "bench"
        sums[block] = sums.get(block, 0.0) + values ** 2
    return sums
