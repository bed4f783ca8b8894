#!/usr/bin/env python3
"""Amplitude loop step: vref_amp raised 5 mV after lock"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pohquadtone import bench, measure  # noqa: E402

STEP_US = 100.0
STOP_US = 180.0
STEP_MV = 5.0
EDGE_NS = 100.0
CYCLES = 10
SLOPE_CYCLES = 4


def main():
    environment = bench.Environment.from_signoff()
    print(f"vref_step: corner {environment.vdd} V, {environment.temp} C; searching the code at 27 C and 1.8 V")
    code, _ = bench.search_code(environment)
    print(f"vref_step: code {code} chosen; vref_amp steps {STEP_MV:g} mV at {STEP_US:g} us, run to {STOP_US:g} us")

    run = bench.Run(name="vref_step", code=code, vdd=environment.vdd, temp=environment.temp, stop_us=STOP_US,
                    saves=["out_i", "out_q", "xdut.vctl", "xdut.vdet", "xdut.vrep"], step_us=STEP_US, step_mv=STEP_MV, edge_ns=EDGE_NS)
    waves = bench.simulate(environment, run)
    q = waves["out_q"]

    # lock before the step, then the envelope's answer
    ends, swings = measure.envelope(q)
    step_time = STEP_US * 1e-6
    locked = swings[ends <= step_time][-CYCLES:]
    drift_before = float((locked.max() - locked.min()) / locked.mean())
    step = measure.envelope_step(q, step_time, initial_cycles=CYCLES, final_cycles=CYCLES)

    # crossover from the first slope, since a loop near crossover answers as 1 - exp(-wc*t)
    early = np.nonzero(ends > step_time)[0][:SLOPE_CYCLES + 1]
    slope = np.max(np.diff(swings[early]) / np.diff(ends[early]))
    crossover = slope / (2 * np.pi * (step["final"] - step["initial"]))
    bench.print_figures({
        "overshoot_pct": step["overshoot_pct"],
        "amp_initial_mvpp": 1e3 * step["initial"],
        "amp_final_mvpp": 1e3 * step["final"],
        "amp_peak_mvpp": 1e3 * step["peak"],
        "settle_us": 1e6 * step["settling"],
        "drift_before_pct": 100.0 * drift_before,
        "crossover_khz": crossover / 1e3,
        "code": code,
    })
    return 0


if __name__ == "__main__":
    bench.run_command(main, "vref_step")
