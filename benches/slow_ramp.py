#!/usr/bin/env python3
"""Slow-ramp bench: start-up from a 200 us supply ramp"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pohquadtone import bench, measure  # noqa: E402

CODE = 3
RAMP_US = 200.0
STOP_US = 360.0


def main():
    environment = bench.Environment.from_signoff()
    print(f"slow_ramp: {environment.vdd} V, {environment.temp} C; code {CODE}, supply ramp {RAMP_US:g} us")

    # start the agc_amp reset before the bias settles, as a slow host supply does
    run = bench.Run(name="slow_ramp", code=CODE, vdd=environment.vdd, temp=environment.temp, stop_us=STOP_US,
                    ramp_us=RAMP_US)
    waves = bench.simulate(environment, run)

    # Measure only past the ramp, because vmid follows the supply during it and would move the level
    # at which the cycles are cut. Start-up then counts from the end of the ramp.
    after = {}
    for name, wave in waves.items():
        keep = wave.time >= RAMP_US * 1e-6
        after[name] = measure.Waveform(wave.time[keep], wave.value[keep])
    figures = measure.oscillator_figures(after["out_i"], after["out_q"], cycles=20, origin=RAMP_US * 1e-6)
    figures["t_start_after_ramp_us"] = figures.pop("t_start_us", float("nan"))
    bench.print_figures(figures)
    return 0


if __name__ == "__main__":
    bench.run_command(main, "slow_ramp")
