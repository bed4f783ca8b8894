#!/usr/bin/env python3
"""Size the ag_gm transconductor from the gm/ID tables."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gmid import at_gm_id, width_for  # noqa: E402

IB = 10e-6
TAIL = IB / 2
GAIN = 2
BIAS_BRANCH = IB / 8
R_UNIT = 5345.0
UNITS_DEG = 6

# device, role, L, gm/ID at tt, current
DEVICES = [
    ("M1/M2", "nfet_01v8_lvt", 2.0, 16, TAIL),
    ("M3/M4", "nfet_01v8", 1.0, 20, TAIL),
    ("M5", "nfet_01v8", 1.0, 20, IB),
    ("M6/M7", "pfet_01v8_lvt", 1.0, 8, TAIL),
    ("M6C/M7C", "pfet_01v8_lvt", 0.5, 10, TAIL),
    ("M8/M9", "pfet_01v8_lvt", 1.0, 8, GAIN * TAIL),
    ("M10/M11", "nfet_01v8_lvt", 1.0, 10, GAIN * TAIL),
    ("M10C/M11C", "nfet_01v8_lvt", 0.5, 14, GAIN * TAIL),
]


def size():
    print("sizing ag_gm at tt from the tables")
    print(f"{'device':10} {'type':14} {'L':>4} {'gm/ID':>6} {'I uA':>6} {'W um':>7} {'VGS':>6} {'VDSAT':>6}")
    for name, device, length, gm_id, current in DEVICES:
        point = at_gm_id(device, length, gm_id, "tt")
        width = width_for(device, length, gm_id, current, "tt")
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


def headroom():
    """Headroom at slow_cold (vdd 1.62 V) with 50 mV peak on every input and 100 mV on out."""
    print("headroom at slow_cold, signal at its peak")
    vdd = 1.62
    vmid = vdd / 2
    swing_in = 0.05
    swing_out = 0.1
    corner = "slow_cold"
    p_load = at_gm_id("pfet_01v8_lvt", 1.0, 8, corner)
    p_casc = at_gm_id("pfet_01v8_lvt", 0.5, 10, corner)
    n_in = at_gm_id("nfet_01v8_lvt", 2.0, 17, corner)
    n_tail = at_gm_id("nfet_01v8", 1.0, 22, corner)
    n_mirror = at_gm_id("nfet_01v8_lvt", 1.0, 10, corner)
    n_casc = at_gm_id("nfet_01v8_lvt", 0.5, 14, corner)
    body_shift = 0.04
    # the source follows about half of the input swing through the degeneration
    source = vmid - swing_in / 2 - n_in["vgs"] - body_shift
    drain_in = vdd - p_load["vgs"]
    p_mirror_vds = 0.30
    n_mirror_vds = 0.25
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
    headroom()
