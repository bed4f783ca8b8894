#!/usr/bin/env python3
"""Preset bench: start-up with the integrator capacitor charged to its ceiling"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pohquadtone import bench, measure  # noqa: E402

CODE = 3
STOP_US = 160.0


def main():
    environment = bench.Environment.from_signoff()
    print(f"preset: {environment.vdd} V, {environment.temp} C; code {CODE}, Ci charged to {environment.vdd} V")

    # charge Ci (m to s) to the full supply, so vctl starts at its ceiling once the op-amp wakes
    run = bench.Run(name="preset", code=CODE, vdd=environment.vdd, temp=environment.temp, stop_us=STOP_US,
                    saves=["out_i", "out_q", "xdut.vctl"],
                    initial={"xdut.xagc.m": environment.vdd, "xdut.xagc.s": 0.0})
    waves = bench.simulate(environment, run)
    figures = measure.oscillator_figures(waves["out_i"], waves["out_q"], cycles=20, origin=0.0)
    figures["vctl_max_v"] = float(waves["xdut.vctl"].value.max())
    bench.print_figures(figures)
    return 0


if __name__ == "__main__":
    bench.run_command(main, "preset")
