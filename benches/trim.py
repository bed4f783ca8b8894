#!/usr/bin/env python3
"""Trim bench: code chosen at 27 C and 1.8 V, frequency at the condition under test"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pohquadtone import bench, measure  # noqa: E402

STOP_US = 60.0
CYCLES = 10


def main():
    environment = bench.Environment.from_signoff()
    print(f"trim: searching the code at 27 C and 1.8 V for the condition {environment.vdd} V, {environment.temp} C")
    code, measured = bench.search_code(environment)
    print(f"trim: code {code} chosen; running at {environment.vdd} V and {environment.temp} C")

    run = bench.Run(name="trim_held", code=code, vdd=environment.vdd, temp=environment.temp, stop_us=STOP_US)
    waves = bench.simulate(environment, run)
    frequency = measure.frequency(waves["out_q"], CYCLES)
    # drift against the search run of the held code at 27 C and 1.8 V
    reference = measured[code]
    bench.print_figures({"freq_mhz": frequency / 1e6, "code": code,
                         "freq_untrimmed_mhz": measured[bench.TYPICAL_CODE],
                         "drift_pct": 100.0 * (frequency / 1e6 - reference) / reference})
    return 0


if __name__ == "__main__":
    bench.run_command(main, "trim")
