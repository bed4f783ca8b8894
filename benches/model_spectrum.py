#!/usr/bin/env python3
"""Model long spectrum"""

import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import characterise, qosc  # noqa: E402
from pohquadtone import bench, measure  # noqa: E402

CYCLES = 1000
STOP_US = 1300.0
RECORD_FROM_US = 200.0
# the first analysed cycle must start well after the model's lock
EARLIEST_US = 250.0
HIGHEST_ORDER = 10
TRACE_BAND = 0.02


def trace(orders, levels):
    """Highest bin in each band of TRACE_BAND times the fundamental, up to HIGHEST_ORDER."""
    edges = np.arange(0.0, HIGHEST_ORDER + 0.5 + TRACE_BAND, TRACE_BAND)
    points = []
    for low, high in zip(edges, edges[1:]):
        inside = (orders >= low) & (orders < high)
        if inside.any():
            best = np.nonzero(inside)[0][np.argmax(levels[inside])]
            points.append((float(orders[best]), float(levels[best])))
    return points


def main():
    environment = bench.Environment.from_signoff()
    folder = environment.folder
    code = bench.TYPICAL_CODE
    parameters = characterise.characterise(environment.header, environment.netlist, folder,
                                           bench.SEARCH_TEMP, bench.SEARCH_VDD, "search")

    # integrate the model past lock and cut the last whole cycles
    print(f"model_spectrum: integrating {STOP_US:g} us at code {code}", flush=True)
    waves = qosc.simulate(parameters, code, STOP_US, record_from_us=RECORD_FROM_US)
    first, last = measure.settled_cycles(waves["out_q"], CYCLES)
    if first < EARLIEST_US * 1e-6:
        raise measure.MeasurementError(f"the analysis starts at {1e6 * first:.1f} us, before {EARLIEST_US:g} us")
    frequency_mhz = CYCLES / (last - first) / 1e6
    ends, swings = measure.envelope(waves["out_q"], start=first)
    inside = ends <= last + 1e-9
    drift = float((swings[inside].max() - swings[inside].min()) / swings[inside].mean())
    print(f"model_spectrum: {CYCLES} cycles from {1e6 * first:.1f} to {1e6 * last:.1f} us, {frequency_mhz:.5f} MHz")

    # harmonics, largest spur and a banded trace of each output
    rows, traces = [], {}
    figures = {"freq_mhz": frequency_mhz, "first_us": 1e6 * first, "cycles": CYCLES,
               "amp_q_mvpp": 1e3 * swings[inside].mean(), "envelope_drift_pct": 100.0 * drift}
    for name, short in (("out_i", "i"), ("out_q", "q")):
        orders, levels = measure.spectrum_dbc(waves[name], first, last, CYCLES)
        for order in range(2, HIGHEST_ORDER + 1):
            level = measure.tone_dbc(orders, levels, order)
            rows.append({"output": name, "kind": "harmonic", "order": order,
                         "freq_mhz": round(order * frequency_mhz, 4), "level_dbc": round(level, 2)})
            figures[f"h{order}_{short}_dbc"] = level
        spur_order, spur_level = measure.largest_spur(orders, levels, HIGHEST_ORDER)
        rows.append({"output": name, "kind": "spur", "order": round(spur_order, 4),
                     "freq_mhz": round(spur_order * frequency_mhz, 4), "level_dbc": round(spur_level, 2)})
        figures[f"spur_{short}_dbc"] = spur_level
        figures[f"spur_{short}_mhz"] = spur_order * frequency_mhz
        traces[name] = trace(orders, levels)
        print(f"model_spectrum: {name} largest spur {spur_level:.1f} dBc at {spur_order * frequency_mhz:.4f} MHz")

    # write the table and the trace for doc/model_tables.py
    with (folder / "model_spectrum.csv").open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=["output", "kind", "order", "freq_mhz", "level_dbc"])
        writer.writeheader()
        writer.writerows(rows)
    with (folder / "model_spectrum_trace.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["freq_mhz", "out_i_dbc", "out_q_dbc"])
        for (order, level_i), (_, level_q) in zip(traces["out_i"], traces["out_q"]):
            writer.writerow([round(order * frequency_mhz, 4), round(level_i, 2), round(level_q, 2)])
    print(f"model_spectrum: wrote {folder / 'model_spectrum.csv'} and the trace")
    bench.print_figures(figures)
    return 0


if __name__ == "__main__":
    bench.run_command(main, "model_spectrum")
