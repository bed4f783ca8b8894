#!/usr/bin/env python3
"""Core bench: quadrature of qosc_core alone on slowly growing cycles"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pohquadtone import bench, measure  # noqa: E402

# Bench bias per corner, bias_cgm's reference current (bias_start.iref_ua) before its cascodes were added.
# The cascoded reference gives 10.18, 7.03 and 16.55 uA (whole run), within 2 percent of these.
BIAS_UA = {"tt": 10.2, "slow_cold": 6.9, "fast_hot": 16.8}
STOP_US = 60.0
KICK_US = 2.0
FIRST_US = 12.0
GROWTH_LOW = 0.005
GROWTH_HIGH = 0.02
GROWTH_TARGET = 0.0125
SEARCH_STEPS = 12
CLIP_MVPP = 150.0


def deck(environment, name, code, ib_ua, ic_ua):
    vdd = environment.vdd
    fsel = "\n".join(f"Vfsel{bit} fsel{bit}_drive 0 {vdd * level}\nRfsel{bit} fsel{bit}_drive fsel{bit} 1k"
                     for bit, level in zip((2, 1, 0), bench.code_bits(code)))
    mirrors = "\n".join(
        f"Iref_{pin} ref_{pin} 0 {current}u\n"
        f"XPD_{pin} ref_{pin} ref_{pin} vbench vbench sky130_fd_pr__pfet_01v8 W=8 L=4 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32\n"
        f"XPO_{pin} ib_{pin} ref_{pin} vbench vbench sky130_fd_pr__pfet_01v8 W=8 L=4 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32"
        for pin, current in (("a", ib_ua), ("b", ib_ua), ("c", ic_ua)))
    return f"""* {name}
.include {environment.header}
.temp {environment.temp}
.param vdd={vdd}
.include {environment.netlist}

* supply, mid-rail through 100 ohm, code through 1 kohm
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vmid_drive mid_drive 0 {vdd / 2}
Rmid mid_drive vmid 100
{fsel}

* bench bias currents through p mirrors
{mirrors}

* kick x once the bias has settled
Ikick 0 x PULSE(0 0.1u {KICK_US}u 10n 10n 0.2u 1)

Xcore x w fsel2 fsel1 fsel0 ib_a ib_b ib_c vmid vdd 0 qosc_core
Cload_x x 0 0.1p
Cload_w w 0 0.1p

.options method=gear reltol=1e-4 abstol=1e-12 vntol=1e-7
.control
set num_threads=1
save v(x) v(w) v(vmid)
tran 2n {STOP_US}u 0 5n
wrdata {name}.txt v(x) v(w) v(vmid)
.endc
.end
"""


def growth(environment, name, code, ib_ua, ic_ua):
    """Growth a cycle, frequency and corrected lag of x behind w from one run."""
    waves = bench.run_deck(environment, name, deck(environment, name, code, ib_ua, ic_ua), ["x", "w", "vmid"])
    x, w = waves["x"], waves["w"]
    start = FIRST_US * 1e-6
    ends, swings = measure.envelope(x, start=start)
    if len(swings) < 10:
        raise bench.BenchError(f"{name}: {len(swings)} cycles after {FIRST_US} us, 10 needed")
    if 1e3 * swings.max() > CLIP_MVPP:
        return {"growth": math.inf, "swing_mv": 1e3 * swings.max()}
    sigma, _ = np.polyfit(ends, np.log(swings), 1)
    cycles = len(ends) - 1
    first, last = measure.settled_cycles(x, cycles, start=start)
    frequency = cycles / (last - first)
    lag = measure.lag_degrees(w, x, first, last, cycles)
    per_cycle = math.exp(sigma / frequency) - 1
    corrected = lag + math.degrees(math.atan(sigma / (2 * math.pi * frequency)))
    return {"growth": per_cycle, "freq_mhz": frequency / 1e6, "lag_raw": lag, "phase_deg": corrected,
            "swing_mv": 1e3 * swings[-1]}


def search_bias(environment, label, code, ib_ua, low, high, guess):
    """Bisect ib_c until the growth a cycle lies in the fit window; returns (ib_c, result)."""
    ic_ua = guess
    for step in range(SEARCH_STEPS):
        try:
            result = growth(environment, f"core_{label}{step}", code, ib_ua, ic_ua)
        except (bench.BenchError, measure.MeasurementError) as error:
            # no cycles to fit means gmC is past lock, so the oscillation died
            print(f"core: code {code}, ib_c {ic_ua:.3f} uA gives no measurable cycles ({error})")
            high = ic_ua
        else:
            if math.isinf(result["growth"]):
                print(f"core: code {code}, ib_c {ic_ua:.3f} uA grows into clipping ({result['swing_mv']:.0f} mVpp)")
            else:
                print(f"core: code {code}, ib_c {ic_ua:.3f} uA grows {100 * result['growth']:.2f} % a cycle "
                      f"at {result['freq_mhz']:.4f} MHz")
            if GROWTH_LOW <= result["growth"] <= GROWTH_HIGH:
                return ic_ua, result
            if result["growth"] > GROWTH_TARGET:
                low = ic_ua
            else:
                high = ic_ua
        ic_ua = 0.5 * (low + high)
    raise bench.BenchError(f"code {code}: no ib_c in {SEARCH_STEPS} steps gives "
                           f"{100 * GROWTH_LOW:g} to {100 * GROWTH_HIGH:g} % a cycle")


def main():
    environment = bench.Environment.from_signoff()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    ib_ua = BIAS_UA.get(corner)
    if ib_ua is None:
        raise bench.BenchError(f"no bench bias for corner {corner!r}")
    print(f"core: corner {corner}, {environment.vdd} V, {environment.temp} C, ib_a = ib_b = {ib_ua} uA")

    # find the growth window at the typical code, then at the code nearest the target
    ic_ua, result = search_bias(environment, "typical", bench.TYPICAL_CODE, ib_ua, 0.5 * ib_ua, 2.0 * ib_ua, ib_ua)
    typical = result["freq_mhz"]
    code = min(range(8), key=lambda candidate: abs(typical * (8 + bench.TYPICAL_CODE) / (8 + candidate) - bench.TARGET_MHZ))
    print(f"core: code {code} chosen from {typical:.4f} MHz at code {bench.TYPICAL_CODE}")
    if code != bench.TYPICAL_CODE:
        ic_ua, result = search_bias(environment, "code", code, ib_ua, 0.9 * ic_ua, 1.1 * ic_ua, ic_ua)
    bench.print_figures({"phase_deg": result["phase_deg"], "lag_raw_deg": result["lag_raw"],
                         "growth_pct": 100 * result["growth"], "freq_mhz": result["freq_mhz"], "code": code,
                         "ib_c_ua": ic_ua, "ib_ua": ib_ua})
    return 0


if __name__ == "__main__":
    bench.run_command(main, "core")
