"""Oscillator measurements on sampled waveforms"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline


class MeasurementError(ValueError):
    """Raised when a waveform cannot give the asked figure."""


@dataclass
class Waveform:
    time: np.ndarray
    value: np.ndarray


def read_wrdata(path, names):
    """Read an ngspice wrdata file whose vectors are `names`, in that order."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"{path} does not exist")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith(("#", "*")):
            continue
        try:
            fields = [float(item) for item in line.split()]
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: unreadable line {line[:60]!r}") from error
        if len(fields) != 2 * len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} columns, expected {2 * len(names)}")
        rows.append(fields)
    if len(rows) < 3:
        raise MeasurementError(f"{path} holds {len(rows)} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    return {name: Waveform(time, data[:, 2 * index + 1]) for index, name in enumerate(names)}


def _check(wave):
    time = np.asarray(wave.time, dtype=float)
    value = np.asarray(wave.value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 3:
        raise MeasurementError("a waveform needs matching time and value arrays of three points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("a waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    return time, value


def rising_crossings(wave, level=None, start=0.0):
    """Times at which the wave rises through `level`.

    The default level is the middle of the swing over the last half of the record, so a supply ramp
    or a start-up transient at the beginning does not move it.
    """
    time, value = _check(wave)
    keep = time >= start
    time, value = time[keep], value[keep]
    if len(time) < 3:
        raise MeasurementError(f"no samples after {start:g} s")
    if level is None:
        tail = value[time >= 0.5 * (time[0] + time[-1])]
        level = 0.5 * (tail.max() + tail.min())
    below = value[:-1] < level
    above = value[1:] >= level
    index = np.nonzero(below & above)[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def settled_cycles(wave, cycles, start=0.0):
    """Start and end time of the last `cycles` whole periods, cut at rising crossings."""
    edges = rising_crossings(wave, start=start)
    if len(edges) < cycles + 1:
        raise MeasurementError(f"{len(edges) - 1 if len(edges) else 0} whole cycles found, {cycles} needed")
    return edges[-cycles - 1], edges[-1]


def frequency(wave, cycles=20, start=0.0):
    """Mean frequency over the last `cycles` periods."""
    first, last = settled_cycles(wave, cycles, start)
    return cycles / (last - first)


def _uniform(wave, first, last, cycles, points_per_cycle=256):
    time, value = _check(wave)
    count = cycles * points_per_cycle
    grid = first + (last - first) * np.arange(count) / count
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise MeasurementError("the analysis window lies outside the record")
    return grid, np.interp(grid, time, value)


def harmonics(wave, first, last, cycles, count=10):
    """Complex amplitudes of harmonics 1..count over a whole number of cycles."""
    _, samples = _uniform(wave, first, last, cycles)
    spectrum = np.fft.rfft(samples - samples.mean()) * 2 / len(samples)
    bins = [cycles * order for order in range(1, count + 1)]
    return np.array([spectrum[index] for index in bins])


def thd_percent(wave, first, last, cycles, count=10):
    """Total harmonic distortion over a whole number of cycles, harmonics 2..count."""
    lines = np.abs(harmonics(wave, first, last, cycles, count))
    if lines[0] <= 0:
        raise MeasurementError("the fundamental is zero")
    return 100.0 * math.sqrt(float(np.sum(lines[1:] ** 2))) / lines[0]


def lag_degrees(lead, lag, first, last, cycles):
    """Phase by which `lag` follows `lead`, in degrees within (-180, 180]."""
    phase_lead = np.angle(harmonics(lead, first, last, cycles, 1)[0])
    phase_lag = np.angle(harmonics(lag, first, last, cycles, 1)[0])
    degrees = math.degrees(phase_lead - phase_lag)
    degrees = (degrees + 180.0) % 360.0 - 180.0
    return 180.0 if degrees == -180.0 else degrees


def envelope(wave, start=0.0):
    """Peak-to-peak of every whole cycle, against the cycle's end time."""
    time, value = _check(wave)
    edges = rising_crossings(wave, start=start)
    if len(edges) < 2:
        raise MeasurementError("fewer than one whole cycle")
    ends, swings = [], []
    for first, last in zip(edges, edges[1:]):
        inside = (time >= first) & (time <= last)
        if inside.sum() < 4:
            raise MeasurementError(f"the cycle ending at {last:g} s has fewer than four samples")
        swings.append(value[inside].max() - value[inside].min())
        ends.append(last)
    return np.array(ends), np.array(swings)


def amplitude_pp(wave, cycles=20, start=0.0):
    """Mean peak-to-peak over the last `cycles` periods."""
    _, swings = envelope(wave, start)
    if len(swings) < cycles:
        raise MeasurementError(f"{len(swings)} cycles found, {cycles} needed")
    return float(swings[-cycles:].mean())


def settling_time(wave, tolerance=0.10, final_cycles=10, start=0.0, origin=0.0):
    """Last time the envelope lies outside +-tolerance of its final value, from `origin`.

    The record starts counting at `origin`; a record that never leaves the band settles at its first cycle.
    """
    ends, swings = envelope(wave, start)
    if len(swings) < final_cycles + 1:
        raise MeasurementError(f"{len(swings)} cycles found, {final_cycles + 1} needed")
    final = swings[-final_cycles:].mean()
    if final <= 0:
        raise MeasurementError("the final envelope is zero")
    outside = np.nonzero(np.abs(swings - final) > tolerance * final)[0]
    if len(outside) == 0:
        return float(ends[0] - origin)
    last = outside[-1]
    if last == len(swings) - 1:
        raise MeasurementError("the envelope has not settled by the end of the record")
    return float(ends[last + 1] - origin)


def envelope_drift(wave, cycles=10, start=0.0):
    """Relative change of the envelope over the last `cycles` periods."""
    _, swings = envelope(wave, start)
    if len(swings) < cycles:
        raise MeasurementError(f"{len(swings)} cycles found, {cycles} needed")
    window = swings[-cycles:]
    return float((window.max() - window.min()) / window.mean())


def envelope_step(wave, step_time, initial_cycles=10, final_cycles=10, tolerance=0.10, start=0.0):
    """Envelope response to a step at `step_time`: initial, final, peak, overshoot and settling.

    Overshoot is the peak after the step beyond the final value, in percent of the change and never
    negative. Settling runs from the step to the last cycle outside +-tolerance of the change.
    """
    ends, swings = envelope(wave, start)
    before = np.nonzero(ends <= step_time)[0]
    after = np.nonzero(ends > step_time)[0]
    if len(before) < initial_cycles:
        raise MeasurementError(f"{len(before)} cycles before the step, {initial_cycles} needed")
    if len(after) < final_cycles + 1:
        raise MeasurementError(f"{len(after)} cycles after the step, {final_cycles + 1} needed")
    initial = float(swings[before[-initial_cycles:]].mean())
    final = float(swings[-final_cycles:].mean())
    change = final - initial
    if change == 0:
        raise MeasurementError("the envelope did not move with the step")

    # overshoot is judged in the direction of the change
    response = swings[after]
    peak = float(response.max() if change > 0 else response.min())
    overshoot = max(0.0, 100.0 * (peak - final) / change)

    outside = np.nonzero(np.abs(response - final) > tolerance * abs(change))[0]
    if len(outside) and outside[-1] == len(response) - 1:
        raise MeasurementError("the envelope has not settled by the end of the record")
    settled_at = ends[after[outside[-1] + 1]] if len(outside) else ends[after[0]]
    return {"initial": initial, "final": final, "peak": peak, "overshoot_pct": overshoot,
            "settling": float(settled_at - step_time)}


def amplitude_ratio_db(first_wave, second_wave, first, last, cycles):
    """Ratio of the fundamentals of two waves, in dB."""
    one = abs(harmonics(first_wave, first, last, cycles, 1)[0])
    two = abs(harmonics(second_wave, first, last, cycles, 1)[0])
    if one <= 0 or two <= 0:
        raise MeasurementError("a fundamental is zero")
    return 20.0 * math.log10(one / two)


def spectrum_dbc(wave, first, last, cycles, points_per_cycle=64):
    """Hann-windowed spectrum of `cycles` whole periods from `first` to `last`, each bin in dBc.

    Returns the bin frequencies in multiples of the fundamental and the bin levels against the
    fundamental's bin, so a tone on a bin reads its own level in dBc.
    """
    time, value = _check(wave)
    if cycles < 4 or not last > first:
        raise MeasurementError(f"a spectrum needs four cycles or more and last after first ({cycles} cycles)")
    count = cycles * points_per_cycle
    grid = first + (last - first) * np.arange(count) / count
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise MeasurementError("the analysis window lies outside the record")

    # resample with a cubic spline, because linear interpolation of a 5 ns record reads as harmonics near -80 dBc
    keep = (time >= first - (last - first) / cycles) & (time <= last + (last - first) / cycles)
    if keep.sum() < 4 * cycles:
        raise MeasurementError(f"{keep.sum()} samples in the window, {4 * cycles} needed")
    samples = CubicSpline(time[keep], value[keep])(grid)

    # Hann window, levels against the fundamental's bin
    window = np.hanning(count + 1)[:-1]
    power = np.abs(np.fft.rfft((samples - samples.mean()) * window)) ** 2
    reference = power[cycles]
    if not reference > 0:
        raise MeasurementError("the fundamental is zero")
    orders = np.arange(len(power)) / cycles
    return orders, 10.0 * np.log10(np.maximum(power / reference, 1e-30))


def tone_dbc(orders, levels, order, half_width=2):
    """Power of the tone at `order` times the fundamental, summed over its window lobe, in dBc."""
    cycles = int(round(1.0 / (orders[1] - orders[0])))
    centre = int(round(order * cycles))
    if centre - half_width < 1 or centre + half_width >= len(levels):
        raise MeasurementError(f"order {order:g} lies outside the spectrum")
    lobe = 10.0 ** (levels[centre - half_width:centre + half_width + 1] / 10.0)
    fundamental = 10.0 ** (levels[cycles - half_width:cycles + half_width + 1] / 10.0)
    return 10.0 * math.log10(lobe.sum() / fundamental.sum())


def largest_spur(orders, levels, highest_order, guard=3):
    """The highest bin up to `highest_order` away from DC and the harmonics; returns (order, dBc)."""
    cycles = int(round(1.0 / (orders[1] - orders[0])))
    inside = orders <= highest_order
    index = np.arange(len(orders))
    free = inside & (index > guard)
    for harmonic in range(1, int(highest_order) + 2):
        free &= np.abs(index - harmonic * cycles) > guard
    if not free.any():
        raise MeasurementError(f"no bins left between the harmonics up to order {highest_order:g}")
    best = np.nonzero(free)[0][np.argmax(levels[free])]
    return float(orders[best]), float(levels[best])


def worst(values, target):
    """The value farthest from target; ties go to the first."""
    values = list(values)
    if not values:
        raise MeasurementError("no values to choose from")
    return max(values, key=lambda value: abs(value - target))


def oscillator_figures(i_wave, q_wave, cycles=20, drift_cycles=10, origin=0.0,
                       amplitude_window=(0.050, 0.150)):
    """Figures of a quadrature oscillator run; I leads, Q lags."""
    figures = {"running": 0}
    try:
        first, last = settled_cycles(q_wave, cycles)
        amplitude_q = amplitude_pp(q_wave, cycles)
        drift = envelope_drift(q_wave, drift_cycles)
    except MeasurementError:
        return figures
    low, high = amplitude_window
    running = low <= amplitude_q <= high and drift < 0.01

    # figures are given for any run with enough Q cycles, running or not
    figures["freq_mhz"] = cycles / (last - first) / 1e6
    figures["amp_q_mvpp"] = 1e3 * amplitude_q
    figures["envelope_drift_pct"] = 100.0 * drift
    try:
        figures["amp_i_mvpp"] = 1e3 * amplitude_pp(i_wave, cycles)
        figures["phase_deg"] = lag_degrees(i_wave, q_wave, first, last, cycles)
        figures["thd_i_pct"] = thd_percent(i_wave, first, last, cycles)
        figures["thd_q_pct"] = thd_percent(q_wave, first, last, cycles)
        figures["iq_ratio_db"] = amplitude_ratio_db(i_wave, q_wave, first, last, cycles)
    except MeasurementError:
        running = False
    figures["running"] = int(running)
    try:
        figures["t_start_us"] = 1e6 * settling_time(q_wave, origin=origin)
    except MeasurementError:
        figures["t_start_us"] = float("nan")
    return figures
