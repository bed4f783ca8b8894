#!/usr/bin/env python3
"""Oscillator bench: trimmed code, then the whole circuit from a supply ramp"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pohquadtone import bench, measure  # noqa: E402

STOP_US = 160.0
CYCLES = 20


def window_mean(wave, first, last):
    grid = np.linspace(first, last, 4001)
    return float(np.interp(grid, wave.time, wave.value).mean())


def main():
    environment = bench.Environment.from_signoff()
    print(f"osc: corner {environment.vdd} V, {environment.temp} C; searching the code at 27 C and 1.8 V")
    code, measured = bench.search_code(environment)
    print(f"osc: code {code} chosen; running {STOP_US:g} us from the supply ramp")

    run = bench.Run(name="osc_main", code=code, vdd=environment.vdd, temp=environment.temp, stop_us=STOP_US,
                    saves=["out_i", "out_q", "vmid", "xdut.vctl", "xdut.bias_ok"])
    waves = bench.simulate(environment, run)
    figures = measure.oscillator_figures(waves["out_i"], waves["out_q"], cycles=CYCLES, origin=0.0)

    # supply current and the amplitude loop's own traces
    vctl, bias_ok, vmid = waves["xdut.vctl"], waves["xdut.bias_ok"], waves["vmid"]
    q = waves["out_q"]
    if figures["running"]:
        first, last = measure.settled_cycles(q, CYCLES)
    else:
        first, last = q.time[-1] - 20e-6, q.time[-1]
    figures["idd_ua"] = 1e6 * window_mean(waves["idd"], first, last)
    figures["code"] = code
    figures["q_offset_mv"] = 1e3 * (window_mean(q, first, last) - window_mean(vmid, first, last))
    figures["i_offset_mv"] = 1e3 * (window_mean(waves["out_i"], first, last) - window_mean(vmid, first, last))
    excursion = q.value - vmid.value
    figures["q_peak_max_mv"] = 1e3 * float(excursion.max())
    figures["vctl_max_v"] = float(vctl.value.max())
    up = np.nonzero(bias_ok.value > 0.5 * environment.vdd)[0]
    if len(up):
        figures["vctl_at_bias_ok_v"] = float(vctl.value[up[0]])
    figures["search_code3_mhz"] = measured.get(bench.TYPICAL_CODE, float("nan"))
    bench.print_figures(figures)
    return 0


if __name__ == "__main__":
    bench.run_command(main, "osc")
