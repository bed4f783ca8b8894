#!/usr/bin/env python3
"""Control voltage to current sizing"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gmid import at_gm_id  # noqa: E402

# window as counts of 1 uA units of ib_lo
UNIT = 1e-6
REFERENCE_UNITS = 5
FLOOR_UNITS = 6
# the top of the window reaches about 1.3 of gmC's lock value at fast_hot, where ib_c locks near 20 uA
TAIL_UNITS = 22
VREF_UNITS = 2

R_UNIT = 5345.0
DEGENERATION_UNITS = 2

# device choices: (name, device, L, gm/ID, current in A, fingers, drawn W)
DEVICES = [
    ("XN0", "nfet_01v8_lvt", 4.0, 10.0, REFERENCE_UNITS * UNIT, REFERENCE_UNITS, 5.0),
    ("XNF", "nfet_01v8_lvt", 4.0, 10.0, FLOOR_UNITS * UNIT, FLOOR_UNITS, 6.0),
    ("XNT1/2", "nfet_01v8_lvt", 4.0, 10.0, TAIL_UNITS / 2 * UNIT, TAIL_UNITS // 2, 11.0),
    ("XNA/B", "nfet_01v8_lvt", 1.0, 16.0, TAIL_UNITS / 2 * UNIT, 2, 5.4),
    ("XNV", "nfet_01v8", 4.0, 8.0, VREF_UNITS * UNIT, 1, 1.07),
    ("XPR/V", "pfet_01v8_lvt", 2.0, 8.0, VREF_UNITS * UNIT, 1, 4.0),
    ("XPD/O", "pfet_01v8_lvt", 2.0, 8.0, 10e-6, 4, 16.0),
]

VDD_SLOW = 1.62
PIN_HIGH = 0.9


def main():
    print("sizes at tt")
    points = {}
    for name, device, length, gm_id, current, fingers, drawn in DEVICES:
        point = at_gm_id(device, length, gm_id, "tt")
        slow = at_gm_id(device, length, gm_id, "slow_cold")
        points[name] = slow
        width = current / point["id_per_um"]
        print(f"  {name:<7} {device:<14} W={width:5.2f} L={length:3.1f} nf={fingers:<2d} "
              f"gm/ID={gm_id:4.1f} VGS={point['vgs']:.3f} VDSAT={point['vdsat']:.3f} drawn W={drawn:g}")

    # steered share against the differential input
    gm_pair = 16.0 * TAIL_UNITS / 2 * UNIT
    resistance = DEGENERATION_UNITS * R_UNIT
    slope = 1 / (2 / gm_pair + resistance)
    print("\nwindow")
    print(f"  I_min = {FLOOR_UNITS * UNIT * 1e6:.0f} uA, I_max = {(FLOOR_UNITS + TAIL_UNITS) * UNIT * 1e6:.0f} uA")
    print(f"  slope at balance = {slope * 1e6:.1f} uA/V, span about {TAIL_UNITS * UNIT / slope:.2f} V")

    print("\nheadroom at slow_cold, vdd = 1.62 V, pair at balance, ib_c at 0.9 V")
    vref = points["XNV"]["vgs"]
    tail = vref - points["XNA/B"]["vgs"]
    summing = VDD_SLOW - points["XPD/O"]["vgs"]
    rows = [
        ("XNT1/2", tail, points["XNT1/2"]["vdsat"]),
        ("XNB", summing - tail, points["XNA/B"]["vdsat"]),
        ("XNF", summing, points["XNF"]["vdsat"]),
        ("XPO", VDD_SLOW - PIN_HIGH, points["XPD/O"]["vdsat"]),
        ("XPV", VDD_SLOW - vref, points["XPR/V"]["vdsat"]),
    ]
    print(f"  {'device':<8} {'VDS':>6} {'VDSAT':>6} {'margin':>7}")
    for name, vds, vdsat in rows:
        flag = "ok" if vds >= vdsat + 0.05 else "SHORT"
        print(f"  {name:<8} {vds:6.3f} {vdsat:6.3f} {vds - vdsat:7.3f}  {flag}")
    print(f"  (vref about {vref:.3f} V)")


if __name__ == "__main__":
    main()
