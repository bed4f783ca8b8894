#!/usr/bin/env python3
"""Code-step bench: fsel changed while the amplitude loop is locked"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pohquadtone import bench, measure  # noqa: E402

CODE_BEFORE = 3
CODE_AFTER = 4
STEP_US = 100.0
STOP_US = 200.0


def main():
    environment = bench.Environment.from_signoff()

    # Every node, the off units' bottom plates too, starts at 0 V from the zero-state supply ramp, so the
    # plates are at their worst preset unless the changeover switches pull them to the top plates.
    print(f"code_step: {environment.vdd} V, {environment.temp} C; code {CODE_BEFORE} to {CODE_AFTER} at {STEP_US:g} us")
    run = bench.Run(name="code_step", code=CODE_BEFORE, vdd=environment.vdd, temp=environment.temp, stop_us=STOP_US,
                    saves=["out_i", "out_q", "vmid"], code_step=(STEP_US, CODE_AFTER))
    waves = bench.simulate(environment, run)
    q, vmid = waves["out_q"], waves["vmid"]

    # envelope before the step, then its recovery
    ends, swings = measure.envelope(q, start=50e-6)
    before = swings[(ends > STEP_US * 1e-6 - 20e-6) & (ends <= STEP_US * 1e-6)]
    if len(before) < 10:
        raise bench.BenchError(f"{len(before)} cycles in the 20 us before the step")
    after = measure.oscillator_figures(waves["out_i"], q, cycles=20, origin=STEP_US * 1e-6)
    if not after["running"]:
        bench.print_figures({"running": 0})
        return 0
    recovery = measure.settling_time(q, start=STEP_US * 1e-6, origin=STEP_US * 1e-6)
    window = (q.time > STEP_US * 1e-6) & (q.time < STEP_US * 1e-6 + 20e-6)
    kick = np.abs(q.value[window] - vmid.value[window]).max()
    bench.print_figures({"running": 1, "recovery_us": 1e6 * recovery, "amp_before_mvpp": 1e3 * float(before.mean()),
                         "amp_after_mvpp": after["amp_q_mvpp"], "q_peak_after_step_mv": 1e3 * float(kick),
                         "freq_after_mhz": after["freq_mhz"]})
    return 0


if __name__ == "__main__":
    bench.run_command(main, "code_step")
