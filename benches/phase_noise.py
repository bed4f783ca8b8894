#!/usr/bin/env python3
"""Phase-noise estimate of qosc_core from .noise"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from core import BIAS_UA  # noqa: E402
from pohquadtone import bench, noise  # noqa: E402

# codes chosen by the whole run (osc.code)
CODES = {"tt": 3, "slow_cold": 0, "fast_hot": 7}
NODES = ("z", "x", "w")
# Q peak held by the amplitude loop, half of 100 mVpp
AMPLITUDE_X = 0.050
OFFSETS_HZ = (1e3, 10e3)
LOCK_RATIOS = np.arange(0.8, 2.51, 0.05)
AC_POINTS = 61
AC_START = 0.5e6
AC_STOP = 2.0e6
NOISE_START = 100.0
NOISE_STOP = 10e6
NOISE_PER_DECADE = 10
CORNER_FIT_STOP = 3e6


def deck(environment, name, code, ib_ua, ic_ua, control):
    vdd = environment.vdd
    fsel = "\n".join(f"Vfsel{bit} fsel{bit}_drive 0 {vdd * level}\nRfsel{bit} fsel{bit}_drive fsel{bit} 1k"
                     for bit, level in zip((2, 1, 0), bench.code_bits(code)))
    mirrors = "\n".join(
        f"Iref_{pin} ref_{pin} 0 {current}u\n"
        f"XPD_{pin} ref_{pin} ref_{pin} vbench vbench sky130_fd_pr__pfet_01v8 W=8 L=4 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32\n"
        f"XPO_{pin} ib_{pin} ref_{pin} vbench vbench sky130_fd_pr__pfet_01v8 W=8 L=4 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32"
        for pin, current in (("a", ib_ua), ("b", ib_ua), ("c", ic_ua)))
    holds = "\n".join(f"Vhold_{node} {'xcore.z' if node == 'z' else node} vmid 0\n"
                      f"Hsense_{node} sense_{node} 0 Vhold_{node} 1" for node in NODES)
    return f"""* {name}
.include {environment.header}
.temp {environment.temp}
.param vdd={vdd}
.include {environment.netlist}

* supply, mid-rail through 100 ohm, code through 1 kohm
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vmid_drive mid_drive 0 {vdd / 2}
Rmid mid_drive vmid 100
{fsel}

* bench bias currents through p mirrors
{mirrors}

Xcore x w fsel2 fsel1 fsel0 ib_a ib_b ib_c vmid vdd 0 qosc_core
Cload_x x 0 0.1p
Cload_w w 0 0.1p

* hold z, x and w at vmid and read each current as a voltage
* z is reached by its flattened name, because the core has no port on it.
{holds}

* input for .noise, which needs one
Vnoise_in noise_in 0 0 AC 1
Rnoise_in noise_in 0 1k

.control
set num_threads=1
set filetype=ascii
{control}
.endc
.end
"""


def admittances(name, node_drive_files):
    """Admittance matrix Y[row][column] by frequency from wrdata files, one a driven column."""
    matrix = None
    for column, path in enumerate(node_drive_files):
        if not path.exists():
            raise bench.BenchError(f"{name}: {path} is missing")
        data = np.loadtxt(path, ndmin=2)
        if data.shape[1] != 3 * len(NODES):
            raise bench.BenchError(f"{path}: {data.shape[1]} columns, expected {3 * len(NODES)}")
        frequency = data[:, 0]
        if matrix is None:
            matrix = np.zeros((len(frequency), len(NODES), len(NODES)), dtype=complex)
        for row in range(len(NODES)):
            # the hold source's current is what the core delivers into the node
            matrix[:, row, column] = -(data[:, 3 * row + 1] + 1j * data[:, 3 * row + 2])
    return frequency, matrix


def ac_lines(prefix, nodes=NODES):
    lines = []
    for node in nodes:
        lines.append(f"alter @vhold_{node}[acmag] = 1")
        lines.append(f"ac lin {AC_POINTS} {AC_START} {AC_STOP}")
        lines.append(f"wrdata {prefix}_{node}.txt " + " ".join(f"i(vhold_{other})" for other in NODES))
        lines.append(f"alter @vhold_{node}[acmag] = 0")
    return lines


def find_lock(environment, code, ib_ua):
    """ib_c at which the small-signal core neither grows nor decays, from one swept AC run."""
    values = [round(ratio * ib_ua, 4) for ratio in LOCK_RATIOS]
    control = []
    for step, value in enumerate(values):
        control.append(f"alter iref_c dc = {value}u")
        control.extend(ac_lines(f"lock{step}"))
    name = "lock"
    folder = environment.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    bench.run_deck_only(environment, name, deck(environment, name, code, ib_ua, values[0], "\n".join(control)))
    conductances = []
    for step, value in enumerate(values):
        frequency, matrix = admittances(name, [folder / f"lock{step}_{node}.txt" for node in NODES])
        found, conductance = noise.resonance(frequency, matrix)
        conductances.append(conductance)
        print(f"phase_noise: ib_c {value:.3f} uA, resonance {found / 1e6:.4f} MHz, "
              f"net conductance at z {1e6 * conductance:+.3f} uS")
    conductances = np.array(conductances)
    crossing = np.nonzero(np.diff(conductances >= 0))[0]
    if len(crossing) != 1:
        raise bench.BenchError(f"no single lock point for ib_c in {values[0]} to {values[-1]} uA")
    index = crossing[0]
    share = -conductances[index] / (conductances[index + 1] - conductances[index])
    return values[index] + share * (values[index + 1] - values[index])


def node_noise(environment, code, ib_ua, ic_ua, node):
    """Noise spectra of the current into one held node, with each device's share, and the admittances."""
    name = f"noise_{node}"
    # run .noise before any AC, because ngspice numbers the plots and the spectrum must be noise1
    control = [f"noise v(sense_{node}) vnoise_in dec {NOISE_PER_DECADE} {NOISE_START} {NOISE_STOP} 1",
               "setplot noise1", f"write {name}.raw"] + ac_lines("admittance", [node])
    bench.run_deck_only(environment, name, deck(environment, name, code, ib_ua, ic_ua, "\n".join(control)))
    return noise.read_raw(environment.folder / name / f"{name}.raw")


def main():
    environment = bench.Environment.from_signoff()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    ib_ua, code = BIAS_UA.get(corner), CODES.get(corner)
    if ib_ua is None or code is None:
        raise bench.BenchError(f"no bench bias or code for corner {corner!r}")
    print(f"phase_noise: corner {corner}, {environment.vdd} V, {environment.temp} C, code {code}, "
          f"ib_a = ib_b = {ib_ua} uA")

    # find the lock point of ib_c on the small-signal core
    ic_ua = find_lock(environment, code, ib_ua)
    print(f"phase_noise: small-signal lock at {ic_ua:.3f} uA of ib_c")

    # run .noise on the current into each held node
    block_of = noise.device_blocks(environment.netlist.read_text())
    spectra, blocks = {}, {}
    for node in NODES:
        vectors = node_noise(environment, code, ib_ua, ic_ua, node)
        if "frequency" not in vectors or "onoise_spectrum" not in vectors:
            raise bench.BenchError(f"noise_{node}: no spectrum in the rawfile")
        spectra[node] = vectors["onoise_spectrum"] ** 2
        blocks[node] = noise.block_spectra(vectors, block_of)
        frequency = vectors["frequency"]
        summed = sum(blocks[node].values())
        if not np.allclose(summed, spectra[node], rtol=0.02):
            raise bench.BenchError(f"noise_{node}: device shares do not add up to the total")
        print(f"phase_noise: {node} noise {1e12 * math.sqrt(spectra[node][-1]):.3f} pA/rtHz at "
              f"{frequency[-1] / 1e6:g} MHz")

    # read the admittances at lock
    folder = environment.folder
    ac_frequency, matrix = admittances("lock", [folder / f"noise_{node}" / f"admittance_{node}.txt" for node in NODES])
    carrier, _ = noise.resonance(ac_frequency, matrix)
    at = np.argmin(abs(ac_frequency - carrier))
    Y = matrix[at]
    omega = 2 * math.pi * ac_frequency[at]
    capacitance_z, capacitance_x = Y[0, 0].imag / omega, Y[1, 1].imag / omega
    gm_a, gm_b, gm_c = abs(Y[0, 2]), abs(Y[1, 0]), abs(Y[2, 2])
    referral = abs(Y[0, 2] / Y[2, 2]) ** 2

    # swing at each node for Q held at AMPLITUDE_X
    amplitude_z = AMPLITUDE_X * omega * capacitance_x / gm_b
    amplitude_w = amplitude_z * abs(Y[2, 0] / Y[2, 2])
    charge_z, charge_x = capacitance_z * amplitude_z, capacitance_x * AMPLITUDE_X

    # current densities at the carrier, w's referred to z through gmA and the 1/gmC load
    density = {node: noise.density_at(frequency, spectra[node], carrier) for node in NODES}
    effective_z = density["z"] + referral * density["w"]
    sources = [(effective_z, charge_z), (density["x"], charge_x)]
    figures = {"code": code, "ib_ua": ib_ua, "ib_c_lock_ua": ic_ua, "f_carrier_mhz": carrier / 1e6,
               "c_z_pf": 1e12 * capacitance_z, "c_x_pf": 1e12 * capacitance_x,
               "gm_a_us": 1e6 * gm_a, "gm_b_us": 1e6 * gm_b, "gm_c_us": 1e6 * gm_c,
               "amp_z_mv": 1e3 * amplitude_z, "amp_x_mv": 1e3 * AMPLITUDE_X, "amp_w_mv": 1e3 * amplitude_w}
    for node in NODES:
        figures[f"in_{node}_pa"] = 1e12 * math.sqrt(density[node])
    figures["in_z_referred_pa"] = 1e12 * math.sqrt(effective_z)

    # check R1's thermal noise against 4kT/R
    r1_density = noise.density_at(frequency, blocks["z"]["R1"], carrier)
    figures["r1_from_noise_kohm"] = noise.thermal_resistance(r1_density, environment.temp) / 1e3

    # flicker corners of the current noise
    fit = frequency <= CORNER_FIT_STOP
    for node in NODES:
        corner_hz, _, _ = noise.flicker_corner(frequency[fit], spectra[node][fit])
        figures[f"corner_{node}_khz"] = corner_hz / 1e3

    # phase noise in the 1/f^2 region, and the ISF DC value at which 1/f^3 reaches 1 kHz
    for offset in OFFSETS_HZ:
        figures[f"l_{offset / 1e3:g}k_dbc"] = noise.phase_noise_dbc(offset, sources)
    corner_hz = max(figures[f"corner_{node}_khz"] for node in NODES) * 1e3
    figures["isf_dc_limit_1k"] = 0.5 * math.sqrt(OFFSETS_HZ[0] / corner_hz) if corner_hz > 0 else math.inf

    # share of each block in the 1/f^2 phase noise
    weights = {"z": 1 / charge_z ** 2, "x": 1 / charge_x ** 2, "w": referral / charge_z ** 2}
    shares = {}
    for node in NODES:
        for block, power in blocks[node].items():
            value = weights[node] * noise.density_at(frequency, np.maximum(power, 1e-40), carrier)
            shares[block] = shares.get(block, 0.0) + value
    total = sum(shares.values())
    for block in ("gmA", "gmB", "gmC", "R1", "C1 array", "C2 array", "bench"):
        figures[f"share_{block.replace(' ', '_').lower()}_pct"] = 100 * shares.get(block, 0.0) / total
    bench.print_figures(figures)
    return 0


if __name__ == "__main__":
    bench.run_command(main, "phase_noise")
