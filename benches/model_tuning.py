#!/usr/bin/env python3
"""Model tuning sweep"""

import csv
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import characterise, qosc  # noqa: E402
from pohquadtone import bench  # noqa: E402

TEMPS = (-20.0, 27.0, 85.0)
SUPPLIES = (1.62, 1.8, 1.98)
STOP_US = 100.0
CYCLES = 10
COLUMNS = ["corner", "temp_c", "vdd_v", "code", "freq_mhz", "linear_freq_mhz", "amp_q_mvpp", "running"]


def main():
    environment = bench.Environment.from_signoff()
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    rows = []

    # characterise at each temperature and supply, then run every code
    for temp in TEMPS:
        for vdd in SUPPLIES:
            label = f"{temp:g}C_{vdd:g}V"
            parameters = characterise.characterise(environment.header, environment.netlist, environment.folder,
                                                   temp, vdd, label)
            for code in range(8):
                figures, _ = qosc.figures(parameters, code, stop_us=STOP_US, cycles=CYCLES)
                frequency = figures.get("freq_mhz", float("nan"))
                rows.append({"corner": corner, "temp_c": temp, "vdd_v": vdd, "code": code,
                             "freq_mhz": round(frequency, 5),
                             "linear_freq_mhz": round(qosc.linear_frequency(parameters, code) / 1e6, 5),
                             "amp_q_mvpp": round(figures.get("amp_q_mvpp", float("nan")), 2),
                             "running": figures["running"]})
                print(f"model_tuning: {corner} {temp:g} C {vdd:g} V code {code}: {frequency:.4f} MHz, "
                      f"running {figures['running']}", flush=True)

    # write the table for doc/model_tables.py
    table = environment.folder / "model_tuning.csv"
    with table.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
    print(f"model_tuning: wrote {table}")

    frequencies = [row["freq_mhz"] for row in rows]
    bench.print_figures({"freq_min_mhz": min(frequencies), "freq_max_mhz": max(frequencies),
                         "points_running": sum(row["running"] for row in rows), "points": len(rows)})
    return 0


if __name__ == "__main__":
    bench.run_command(main, "model_tuning")
