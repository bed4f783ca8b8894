#!/usr/bin/env python3
"""Crossing bench: ss transistors with low R and C, hot and at low supply"""

import re
import sys
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pohquadtone import bench, measure  # noqa: E402

# The sign-off corners never pair slow transistors with low passives, so the bench derives that
# crossing's header from the typical one handed to it, with the kit's own corner files.
SWAPS = [
    (r"parameters_fet_tt\.spice", "parameters_fet_ss.spice", 1),
    (r"parameters_res_nom\.spice", "parameters_res_low.spice", 1),
    (r"parameters_cap_nom\.spice", "parameters_cap_low.spice", 1),
    (r"corners/tt\.spice", "corners/ss.spice", 1),
    (r"corners/tt/specialized_cells\.spice", "corners/ss/specialized_cells.spice", 1),
    (r"res_typical__cap_typical", "res_low__cap_low", 2),
]
TEMP = 85.0
VDD = 1.62
STOP_US = 160.0
CYCLES = 20


def crossing_header(environment):
    """Write the crossing's header into the run folder; every swap must find its line exactly once."""
    text = environment.header.read_text()
    for pattern, replacement, expected in SWAPS:
        text, count = re.subn(pattern, replacement, text)
        if count != expected:
            raise bench.BenchError(f"the typical header has {count} lines for {pattern}, so the crossing cannot be made")
    path = environment.folder / "crossing_header.spice"
    path.write_text(text)
    return path


def main():
    environment = bench.Environment.from_signoff()
    if (environment.temp, environment.vdd) != (bench.SEARCH_TEMP, bench.SEARCH_VDD):
        raise bench.BenchError("the crossing bench starts from the typical corner's header")
    crossing = replace(environment, header=crossing_header(environment))
    print("crossing: ss with low R and C; searching the code at 27 C and 1.8 V")
    code, _ = bench.search_code(crossing)
    print(f"crossing: code {code} chosen; running {STOP_US:g} us at {TEMP:g} C and {VDD} V")

    run = bench.Run(name="crossing_main", code=code, vdd=VDD, temp=TEMP, stop_us=STOP_US,
                    saves=["out_i", "out_q", "xdut.vctl"])
    waves = bench.simulate(crossing, run)
    figures = measure.oscillator_figures(waves["out_i"], waves["out_q"], cycles=CYCLES, origin=0.0)
    figures["code"] = code
    figures["vctl_max_v"] = float(waves["xdut.vctl"].value.max())
    bench.print_figures(figures)
    return 0


if __name__ == "__main__":
    bench.run_command(main, "crossing")
