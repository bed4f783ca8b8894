#!/usr/bin/env python3
"""Constant-gm bias sizing"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gmid import at_current, at_gm_id, at_vgs  # noqa: E402

# resistor unit and its temperature coefficient
R_UNIT = 5345.0
R_TC1 = 514e-6
R_UNITS = 4

# branch currents: the resistor branch is the reference, copied 1:1 to ib_a
I_REF = 10e-6
I_DIODE = 5e-6
WIDTH_RATIO = 8
L_CORE = 4.0
BODY_STRETCH = 1.3

# pMOS mirror unit: one 5 uA unit of four 4 um fingers
P_DEVICE = "pfet_01v8_lvt"
L_MIRROR = 4.0
P_GM_ID = 8.0
P_FINGER = 4.0

OUTPUTS = {"ib_a": 2, "ib_b": 2, "ib_lo": 1, "ib_det": 1, "ib_amp": 1}
SERVO_WIDTH = 1.0

# cascodes: p devices at L=1 with the unit's width, the gate diode on a half copy of M1,
# and n cascodes on ng with M1C at the density of M2C
CASCODE_L = 1.0
GATE_DIODE = (2.0, 8.0, I_DIODE / 2)
N_CASCODE = (16.0, 2.0, I_REF)
PIN_HIGH = 1.0
VDD_SLOW = 1.62


def solve_core(corner):
    """VGS of the diode device where the wide device, with I_REF*R_B lower VGS, holds the width ratio."""
    drop = I_REF * R_UNIT * R_UNITS
    target = WIDTH_RATIO * I_DIODE / I_REF
    low, high = drop + 0.3, 1.6
    for _ in range(60):
        middle = 0.5 * (low + high)
        ratio = at_vgs("nfet_01v8", L_CORE, middle, corner)["id_per_um"] / at_vgs("nfet_01v8", L_CORE, middle - drop, corner)["id_per_um"]
        # the ratio falls as the pair leaves weak inversion
        if ratio > target:
            low = middle
        else:
            high = middle
    vgs = 0.5 * (low + high)
    diode = at_vgs("nfet_01v8", L_CORE, vgs, corner)
    wide = at_vgs("nfet_01v8", L_CORE, vgs - drop, corner)
    return vgs, drop, diode, wide


def device_line(name, device, width, length, fingers, point):
    print(f"  {name:<8} {device:<14} W={width:6.2f} L={length:4.1f} nf={fingers:<2d} "
          f"gm/ID={point['gm_id']:5.1f} VGS={point['vgs']:.3f} VDSAT={point['vdsat']:.3f}")


def main():
    print("solving the core at tt from the tables")
    vgs, drop, diode, wide = solve_core("tt")
    width_diode = I_DIODE / diode["id_per_um"]
    print(f"  R_B = {R_UNITS} units = {R_UNITS * R_UNIT / 1e3:.2f} kohm, I_REF*R_B = {drop * 1e3:.0f} mV")
    print(f"  diode VGS = {vgs:.3f} V, width for {I_DIODE * 1e6:.0f} uA = {width_diode:.2f} um")

    # round to a 1 um finger and stretch L, because M2's body effect, absent from the tables,
    # costs about 14% of the current in simulation
    width_diode = max(1.0, round(width_diode))
    length_core = round(L_CORE * BODY_STRETCH, 1)
    print(f"  drawn: W = {width_diode:.2f} um, L = {length_core} um")
    print("\nsizes")
    device_line("M1", "nfet_01v8", width_diode, length_core, 1, {**diode, "vgs": vgs})
    device_line("M2", "nfet_01v8", width_diode * WIDTH_RATIO, length_core, WIDTH_RATIO, {**wide, "vgs": vgs - drop})
    unit = at_gm_id(P_DEVICE, L_MIRROR, P_GM_ID, "tt")
    unit_width = I_DIODE / unit["id_per_um"]
    fingers = max(1, round(unit_width / P_FINGER))
    unit_width = fingers * P_FINGER
    device_line("unit", P_DEVICE, unit_width, L_MIRROR, fingers, unit)
    for name, count in [("M3", 2), ("M4", 1)] + list(OUTPUTS.items()):
        device_line(name, P_DEVICE, unit_width * count, L_MIRROR, fingers * count, unit)
    device_line("ib_servo", P_DEVICE, SERVO_WIDTH, L_MIRROR, 1, unit)
    print(f"  ib_servo is a quarter finger, {I_DIODE * SERVO_WIDTH / unit_width * 1e6:.2f} uA for q_servo")
    print(f"  cascodes: pfet_01v8_lvt L={CASCODE_L} at each device's W; gate diode W={GATE_DIODE[0]} L={GATE_DIODE[1]} "
          f"at {GATE_DIODE[2] * 1e6:.1f} uA; M2C nfet_01v8_lvt W={N_CASCODE[0]} L={N_CASCODE[1]}, M1C at half its W")

    print("  sense, sink, start-up and buffer are set by simulation, not by the tables:")
    print("  XMS a copy of the reference branch (M3); XMK, XMK2 and XMK3 nfet_01v8 W=0.5 at L=20, 20 and 10 in series,")
    print("  gate at vdd, at most 0.42 of XMS at ff with high R, -20 C and 1.98 V")
    print("  XMST pfet_01v8 W=0.42 L=1; inverters nfet W=0.42 and pfet W=0.84 at L=0.5 then L=0.15")

    # square-law estimate: I ~ 1/(mu*R^2), mu ~ T^-1.5
    gm_diode = diode["gm_id"] * I_DIODE
    coefficient = 1.5 / 300.15 - 2 * R_TC1
    print("\nexpected at tt")
    print(f"  reference current = {I_REF * 1e6:.1f} uA, diode gm = {gm_diode * 1e6:.1f} uS, gm*R_B = {gm_diode * R_UNITS * R_UNIT:.2f}")
    print(f"  temperature coefficient (square law) = {coefficient * 1e6:.0f} ppm/K")

    print("\nheadroom at slow_cold with the cascodes, vdd = 1.62 V, pins at 1.0 V")
    # reference current at slow_cold scaled by R high and the square-law drift
    scale = 1 / 1.138 ** 2 * (1 + coefficient * (-47))
    drop_slow = I_REF * scale * R_UNIT * R_UNITS * 1.138 * (1 - R_TC1 * 50)
    p_slow = at_gm_id(P_DEVICE, L_MIRROR, P_GM_ID, "slow_cold")
    vgs_diode = at_gm_id("nfet_01v8", L_CORE, diode["gm_id"], "slow_cold")
    vdsat_wide = at_gm_id("nfet_01v8", L_CORE, wide["gm_id"], "slow_cold")["vdsat"]
    # cascode bias: the gate diode sets vdd minus its VSG, each cascode adds its own VSG back
    current_slow = I_REF * scale
    gate_vsg = at_current(P_DEVICE, GATE_DIODE[0], GATE_DIODE[1], GATE_DIODE[2] * scale, "slow_cold")["vgs"]
    cascode = at_current(P_DEVICE, 32.0, CASCODE_L, current_slow, "slow_cold")
    cascode_vsg, cascode_vdsat = cascode["vgs"], cascode["vdsat"]
    mirror_vsd = gate_vsg - cascode_vsg
    n_cascode_vgs = at_current("nfet_01v8_lvt", N_CASCODE[0], N_CASCODE[1], current_slow, "slow_cold")["vgs"]
    rows = [
        ("M3/M4", mirror_vsd, p_slow["vdsat"]),
        ("M4C", VDD_SLOW - mirror_vsd - vgs_diode["vgs"], cascode_vdsat),
        ("M2", vgs_diode["vgs"] - n_cascode_vgs - drop_slow, vdsat_wide),
        ("outputs", VDD_SLOW - mirror_vsd - PIN_HIGH, cascode_vdsat),
    ]
    print(f"  {'device':<8} {'VDS':>6} {'VDSAT':>6} {'margin':>7}")
    for name, vds, vdsat in rows:
        flag = "ok" if vds >= vdsat + 0.05 else "SHORT"
        print(f"  {name:<8} {vds:6.3f} {vdsat:6.3f} {vds - vdsat:7.3f}  {flag}")
    print("  bias_vdd measures 0.34 V across M3 and 0.20 V on M2 there; M2 sits near its VDSAT, and at")
    print("  ff, 85 C and 1.62 V ng rises to 1.2 V and M4C leaves saturation")
    print(f"  (reference current about {I_REF * scale * 1e6:.1f} uA there)")


if __name__ == "__main__":
    main()
