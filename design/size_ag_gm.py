#!/usr/bin/env python3
"""Size the ag_gm transconductor from the gm/ID tables."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gmid import at_gm_id, at_length, device_offset  # noqa: E402

IB = 10e-6
TAIL = IB / 2
GAIN = 2
BIAS_BRANCH = IB / 8
R_UNIT = 5345.0
UNITS_DEG = 6
GM_CELL = 63e-6

# Pelgrom VT coefficients of the kit's mismatch models, V*um

# device, role, L, gm/ID at tt, current
DEVICES = [
    ("M1/M2", "nfet_01v8_lvt", 2.0, 16, TAIL),
    ("M3/M4", "nfet_01v8", 2.0, 20, TAIL),
    ("M5", "nfet_01v8", 2.0, 20, IB),
    ("MB1", "nfet_01v8", 2.0, 20, BIAS_BRANCH),
    ("M6/M7", "pfet_01v8_lvt", 1.2, 6.5, TAIL),
    ("M6C/M7C", "pfet_01v8_lvt", 0.5, 10, TAIL),
    ("M8/M9", "pfet_01v8_lvt", 1.2, 6.5, GAIN * TAIL),
    ("M10/M11", "nfet_01v8", 1.0, 10, GAIN * TAIL),
    ("M10C/M11C", "nfet_01v8_lvt", 0.5, 14, GAIN * TAIL),
]

# matched groups as drawn: name, device, W and L of one unit, units per side, gm/ID, branch current
MATCHED = [
    ("M1/M2 input", "nfet_01v8_lvt", 8, 2, 1, 16, TAIL),
    ("M3/M4 tails", "nfet_01v8", 20, 2, 1, 20, TAIL),
    ("M6/M8 p mirror", "pfet_01v8_lvt", 2, 1.2, 2, 6.5, GAIN * TAIL),
    ("M7/M9 p mirror", "pfet_01v8_lvt", 2, 1.2, 2, 6.5, GAIN * TAIL),
    ("M10/M11 n mirror", "nfet_01v8", 2.1, 1, 1, 10, GAIN * TAIL),
]


def size():
    print("sizing ag_gm at tt from the tables")
    print(f"{'device':10} {'type':14} {'L':>4} {'gm/ID':>6} {'I uA':>6} {'W um':>7} {'VGS':>6} {'VDSAT':>6}")
    for name, device, length, gm_id, current in DEVICES:
        point, width = at_length(device, length, gm_id, current, "tt")
        print(f"{name:10} {device:14} {length:4.1f} {gm_id:6.1f} {current * 1e6:6.2f} "
              f"{width:7.2f} {point['vgs']:6.3f} {point['vdsat']:6.3f}")


def transconductance():
    print("checking gm with degeneration")
    gm_in = 16 * TAIL
    body = 1.2
    rdeg = UNITS_DEG * R_UNIT
    loop = gm_in * body * rdeg / 2
    gm_eff = GAIN * gm_in / (1 + loop)
    print(f"  g = {gm_in * 1e6:.1f} uS, Rdeg = {rdeg / 1e3:.1f} kohm, loop gain {loop:.2f}")
    print(f"  effective gm = {gm_eff * 1e6:.1f} uS (body factor {body} assumed, the bench measures it)")
    current = 2 * TAIL + 2 * GAIN * TAIL + 2 * BIAS_BRANCH
    print(f"  current from vdd excluding ib: {current * 1e6:.1f} uA")


def offset():
    """Input-referred offset from VT mismatch, mirror errors taken through I/gm of the cell."""
    print("offset from VT mismatch at tt, one sigma")
    total = 0.0
    for name, device, width, length, units, gm_id, current in MATCHED:
        unit = device_offset(device, width, length)
        if units == 1:
            pair = unit * 2 ** 0.5
        else:
            # the diode is one unit and the output is `units` of them
            pair = unit * (1 + 1 / units) ** 0.5
        if name.startswith("M1/"):
            referred = pair
        elif name.startswith("M3/"):
            referred = gm_id * pair * current * UNITS_DEG * R_UNIT / 2
        else:
            referred = gm_id * pair * current / GM_CELL
        total += referred ** 2
        print(f"  {name:18} unit {width}/{length}  sigma VT {pair * 1e3:5.2f} mV  at input {referred * 1e3:5.2f} mV")
    print(f"  total {total ** 0.5 * 1e3:.1f} mV (the p mirrors set the floor, and larger units slow d1 and d2)")


def headroom():
    """Headroom at slow_cold (vdd 1.62 V) with 50 mV peak on every input and 100 mV on out."""
    print("headroom at slow_cold, signal at its peak")
    vdd = 1.62
    vmid = vdd / 2
    swing_in = 0.05
    swing_out = 0.1
    corner = "slow_cold"
    p_load = at_gm_id("pfet_01v8_lvt", 1.0, 6.5, corner)
    p_casc = at_gm_id("pfet_01v8_lvt", 0.5, 10, corner)
    n_in = at_gm_id("nfet_01v8_lvt", 2.0, 17, corner)
    n_tail = at_gm_id("nfet_01v8", 1.0, 22, corner)
    n_mirror = at_gm_id("nfet_01v8", 1.0, 10, corner)
    n_casc = at_gm_id("nfet_01v8_lvt", 0.5, 14, corner)
    body_shift = 0.04
    # the source follows about half of the input swing through the degeneration
    source = vmid - swing_in / 2 - n_in["vgs"] - body_shift
    drain_in = vdd - p_load["vgs"]
    p_mirror_vds = 0.43
    n_mirror_vds = 0.22
    rows = [
        ("M3/M4 tail", source, n_tail["vdsat"]),
        ("M1/M2 input", drain_in - (source + swing_in), n_in["vdsat"]),
        ("M6/M8 p mirror", p_mirror_vds, p_load["vdsat"]),
        ("M8C p cascode", vdd - p_mirror_vds - (vmid + swing_out), p_casc["vdsat"]),
        ("M11 n mirror", n_mirror_vds, n_mirror["vdsat"]),
        ("M11C n cascode", vmid - swing_out - n_mirror_vds, n_casc["vdsat"]),
    ]
    print(f"{'device':16} {'VDS':>6} {'VDSAT':>6} {'margin':>7}")
    worst = 1.0
    for name, vds, vdsat in rows:
        margin = vds - vdsat
        worst = min(worst, margin)
        flag = "" if margin >= 0.05 else "  short"
        print(f"{name:16} {vds:6.3f} {vdsat:6.3f} {margin:7.3f}{flag}")
    print(f"worst margin {worst * 1e3:.0f} mV (rule 50 mV)")


if __name__ == "__main__":
    size()
    transconductance()
    offset()
    headroom()
