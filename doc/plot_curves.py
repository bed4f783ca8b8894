#!/usr/bin/env python3
"""Datasheet curves from a whole sign-off run"""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pohquadtone import bench, measure  # noqa: E402

PLOTS = Path(__file__).resolve().parent / "plots"
CORNERS = ("tt", "slow_cold", "fast_hot")
COLORS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
OSC_NAMES = ["out_i", "out_q", "vmid", "xdut.vctl", "xdut.bias_ok", "idd"]
SHORT_NAMES = ["out_i", "out_q", "idd"]
FREQ_LIMITS = (0.92, 1.08)
STARTUP_LIMIT_US = 80.0
TRIM_CYCLES = 10
SETTLED_DRIFT = 0.01
HARMONICS = 10
DOC = Path(__file__).resolve().parent
MODEL_TRACE = DOC.parent / "build/signoff/model_spectrum/spec/model_spectrum/tt/model_spectrum_trace.csv"
AXIS_COLORS = {"fet": "tab:purple", "res": "tab:orange", "cap": "tab:cyan"}


def save(figure, target):
    figure.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)
    plt.close(figure)
    print(f"plot: wrote {target}")


def about_vmid(waves, name):
    return measure.Waveform(waves[name].time, waves[name].value - waves["vmid"].value)


def startup(run, target):
    figure, (envelope_axes, control_axes) = plt.subplots(2, 1, figsize=(6.4, 4.6), dpi=90, sharex=True)
    for corner in CORNERS:
        record = run / "spec" / "osc" / corner / "osc_main" / "osc_main.txt"
        if not record.exists():
            print(f"plot: {record} missing, {corner} left out")
            continue
        waves = measure.read_wrdata(record, OSC_NAMES)
        q_wave = about_vmid(waves, "out_q")
        ends, swings = measure.envelope(q_wave)
        settled = measure.settling_time(q_wave)

        # plot the envelope of Q and mark its start-up time
        envelope_axes.plot(1e6 * ends, 1e3 * swings, color=COLORS[corner], lw=1.0, label=corner)
        envelope_axes.axvline(1e6 * settled, color=COLORS[corner], lw=0.7, ls=":")

        # plot the control voltage of gmC's bias
        vctl = waves["xdut.vctl"]
        control_axes.plot(1e6 * vctl.time, vctl.value, color=COLORS[corner], lw=0.8)
        print(f"plot: {corner} start-up {1e6 * settled:.1f} us")

    envelope_axes.axvline(STARTUP_LIMIT_US, color="black", lw=0.8, ls="--")
    envelope_axes.set_yscale("log")
    envelope_axes.set_ylabel("Q, mVpp each cycle")
    envelope_axes.legend(loc="upper right", fontsize=8)
    control_axes.set_ylabel("vctl (V)")
    control_axes.set_xlabel("time from the start of the supply ramp (us)")
    save(figure, target)


def search_frequencies(folder):
    """Frequency of every searched code in a run folder, measured as the search does."""
    found = {}
    for record in sorted(folder.glob("search_code*/search_code*.txt")):
        code = int(re.search(r"search_code(\d)", record.name).group(1))
        waves = measure.read_wrdata(record, SHORT_NAMES)
        start = bench.SEARCH_STOP_US * 0.4e-6
        found[code] = measure.frequency(waves["out_q"], bench.SEARCH_CYCLES, start=start) / 1e6
    return found


def model_table(name):
    """Rows of a committed model table in doc, after its comment line; None when it is not there."""
    table = DOC / name
    if not table.exists():
        print(f"plot: {table} missing, no model lines")
        return None
    lines = [line for line in table.read_text().splitlines() if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        raise measure.MeasurementError(f"{table} holds no rows")
    return rows


def frequency_code(run, target):
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=90)
    for corner in CORNERS:
        points = {}
        for folder in sorted((run / "spec" / "osc").glob(f"{corner}_sample_*")):
            for code, frequency in search_frequencies(folder).items():
                axes.plot(code, frequency, ".", color=COLORS[corner], alpha=0.35, ms=4)
        for folder in [run / "spec" / "osc" / corner] + sorted((run / "spec" / "trim").glob(f"{corner}_temp_*")):
            for code, frequency in search_frequencies(folder).items():
                points.setdefault(code, frequency)
        if not points:
            print(f"plot: no code search at {corner}")
            continue
        codes = sorted(points)
        axes.plot(codes, [points[code] for code in codes], "o-", color=COLORS[corner], label=corner, ms=5)
        print(f"plot: {corner} codes " + ", ".join(f"{code}: {points[code]:.4f}" for code in codes))

    # model lines at the search point from the committed tuning sweep
    tuning = model_table("model_tuning.csv")
    for corner in CORNERS if tuning else ():
        found = sorted((int(row["code"]), float(row["freq_mhz"])) for row in tuning
                       if row["corner"] == corner and float(row["temp_c"]) == bench.SEARCH_TEMP
                       and float(row["vdd_v"]) == bench.SEARCH_VDD)
        if found:
            axes.plot([code for code, _ in found], [value for _, value in found], "-", color=COLORS[corner],
                      lw=1.0, alpha=0.8)
    if tuning:
        axes.plot([], [], "k-", lw=1.0, label="model")
        axes.plot([], [], "ko", ms=5, label="transistors")

    axes.axhspan(*FREQ_LIMITS, color="0.92", zorder=0)
    axes.axhline(bench.search_target_mhz(), color="black", lw=0.7, ls="--")
    axes.set_xlabel("fsel code")
    axes.set_ylabel("frequency at 27 C, 1.8 V (MHz)")
    axes.set_xticks(range(8))
    axes.legend(loc="upper left", fontsize=8)
    save(figure, target)


def drift(run, target):
    points = {}
    for folder in sorted((run / "spec" / "trim").glob("*_temp_*_vdd_*")):
        match = re.fullmatch(r"(.+)_temp_(-?[0-9.]+)_vdd_([0-9.]+)", folder.name)
        corner, temp, vdd = match.group(1), float(match.group(2)), float(match.group(3))
        record = folder / "trim_held" / "trim_held.txt"
        if corner not in COLORS or not record.exists():
            continue
        q_wave = measure.read_wrdata(record, SHORT_NAMES)["out_q"]
        frequency = measure.frequency(q_wave, TRIM_CYCLES) / 1e6
        amplitude = 1e3 * measure.amplitude_pp(q_wave, TRIM_CYCLES)
        settled = measure.envelope_drift(q_wave, TRIM_CYCLES) < SETTLED_DRIFT
        points.setdefault((corner, vdd), []).append((temp, frequency, amplitude, settled))
        print(f"plot: {corner} {temp:g} C {vdd:g} V: {frequency:.4f} MHz, {amplitude:.1f} mVpp"
              + ("" if settled else " (still settling)"))

    # draw a line for each corner and supply, hollow where the envelope still moves
    figure, (frequency_axes, amplitude_axes) = plt.subplots(1, 2, figsize=(7.2, 3.3), dpi=90)
    for (corner, vdd), found in sorted(points.items()):
        found.sort()
        style = "-" if vdd > bench.SEARCH_VDD else "--"
        marker = "o" if vdd > bench.SEARCH_VDD else "s"
        temps = [point[0] for point in found]
        frequency_axes.plot(temps, [point[1] for point in found], style, marker=marker, color=COLORS[corner], ms=5)
        for temp, _, amplitude, settled in found:
            amplitude_axes.plot(temp, amplitude, marker, ms=5, color=COLORS[corner],
                                markerfacecolor=COLORS[corner] if settled else "white")

    # add the settled amplitude of the main run at each corner's own supply and temperature
    for corner in CORNERS:
        record = run / "spec" / "osc" / corner / "osc_main" / "osc_main.txt"
        header = run / "spec" / "osc" / corner / "osc_main" / "osc_main.sp"
        if not record.exists() or not header.exists():
            continue
        temp = float(re.search(r"^\.temp\s+(\S+)", header.read_text(), re.MULTILINE).group(1))
        q_wave = measure.read_wrdata(record, OSC_NAMES)["out_q"]
        amplitude_axes.plot(temp, 1e3 * measure.amplitude_pp(q_wave, 20), "D", ms=7, color=COLORS[corner],
                            markeredgecolor="black")

    frequency_axes.axhspan(*FREQ_LIMITS, color="0.92", zorder=0)
    frequency_axes.set_xlabel("temperature (C)")
    frequency_axes.set_ylabel("frequency at the held code (MHz)")
    amplitude_axes.axhspan(80, 120, color="0.92", zorder=0)
    amplitude_axes.set_xlabel("temperature (C)")
    amplitude_axes.set_ylabel("Q amplitude (mVpp)")
    for corner in CORNERS:
        frequency_axes.plot([], [], "-", color=COLORS[corner], label=corner)
    frequency_axes.plot([], [], "ko-", label="1.98 V", ms=4)
    frequency_axes.plot([], [], "ks--", label="1.62 V", ms=4)
    frequency_axes.legend(loc="lower right", fontsize=7, ncol=2)
    save(figure, target)


def spectrum(run, target):
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=90)

    # draw the model's long spectrum as the main trace
    if MODEL_TRACE.exists():
        trace = np.loadtxt(MODEL_TRACE, delimiter=",", skiprows=1, ndmin=2)
        axes.plot(trace[:, 0], trace[:, 2], color="tab:orange", lw=0.7, label="Q, model, 1000 cycles")
        axes.plot(trace[:, 0], trace[:, 1], color="tab:blue", lw=0.7, label="I, model, 1000 cycles")
    else:
        print(f"plot: {MODEL_TRACE} missing, no model spectrum")

    # mark the transistor harmonics of the tt run
    record = run / "spec" / "osc" / "tt" / "osc_main" / "osc_main.txt"
    if record.exists():
        waves = measure.read_wrdata(record, OSC_NAMES)
        i_wave, q_wave = about_vmid(waves, "out_i"), about_vmid(waves, "out_q")
        first, last = measure.settled_cycles(q_wave, 20)
        fundamental_mhz = 20 / (last - first) / 1e6
        orders = np.arange(2, HARMONICS + 1)
        for wave, name, color, marker in ((i_wave, "I", "tab:blue", "o"), (q_wave, "Q", "tab:orange", "s")):
            lines = np.abs(measure.harmonics(wave, first, last, 20, HARMONICS))
            level = 20 * np.log10(lines[1:] / lines[0])
            axes.plot(orders * fundamental_mhz, level, marker, color=color, ms=5, markeredgecolor="black",
                      label=f"{name}, transistors, 20 cycles")
    else:
        print(f"plot: {record} missing, no transistor harmonics")

    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dBc")
    axes.set_xlim(0, 10.5)
    axes.set_ylim(-160, 5)
    axes.legend(loc="upper right", fontsize=7)
    save(figure, target)


def model_process(run, target):
    rows = model_table("model_process.csv")
    if rows is None:
        return
    figure, (untrimmed_axes, held_axes) = plt.subplots(1, 2, figsize=(7.2, 3.2), dpi=90)
    typical = next(row for row in rows if row["axis"] == "typical")
    for axis, color in AXIS_COLORS.items():
        found = sorted([row for row in rows if row["axis"] == axis] + [typical], key=lambda row: float(row[axis]))
        factors = [float(row[axis]) for row in found]

        # untrimmed frequency, then the held extremes at the chosen code
        untrimmed_axes.plot(factors, [float(row["untrimmed_mhz"]) for row in found], "o-", color=color, ms=4,
                            label=axis)
        held_axes.plot(factors, [float(row["held_max_mhz"]) for row in found], "o-", color=color, ms=4, label=axis)
        held_axes.plot(factors, [float(row["held_min_mhz"]) for row in found], "s--", color=color, ms=4)

    for limit in FREQ_LIMITS:
        held_axes.axhline(limit, color="black", lw=0.8, ls=":")
    held_axes.set_ylim(FREQ_LIMITS[0] - 0.02, FREQ_LIMITS[1] + 0.02)
    untrimmed_axes.set_xlabel("corner factor")
    untrimmed_axes.set_ylabel("code 3, 27 C, 1.8 V (MHz)")
    held_axes.set_xlabel("corner factor")
    held_axes.set_ylabel("held code (MHz)")
    held_axes.plot([], [], "ko-", ms=4, label="85 C, 1.98 V")
    held_axes.plot([], [], "ks--", ms=4, label="-20 C, 1.62 V")
    held_axes.legend(loc="lower left", fontsize=7, ncol=2)
    untrimmed_axes.legend(loc="upper left", fontsize=7)
    save(figure, target)


PLOTS_BY_NAME = {"startup": startup, "freq_code": frequency_code, "drift": drift, "spectrum": spectrum,
                 "model_process": model_process}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a whole run's folder, such as build/signoff/pohquadtone")
    parser.add_argument("--out", type=Path, default=PLOTS)
    parser.add_argument("plots", nargs="*", help="any of " + ", ".join(PLOTS_BY_NAME) + "; all by default")
    arguments = parser.parse_args(argv)
    unknown = [name for name in arguments.plots if name not in PLOTS_BY_NAME]
    if unknown:
        parser.error(f"no plot named {', '.join(unknown)}")
    for name in arguments.plots or PLOTS_BY_NAME:
        print(f"plot: {name} from {arguments.run}")
        try:
            PLOTS_BY_NAME[name](arguments.run, arguments.out / f"{name}.png")
        except measure.MeasurementError as error:
            print(f"plot: {name}: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
