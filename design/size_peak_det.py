#!/usr/bin/env python3
"""Peak detector sizing"""

from gmid import at_gm_id, width_for, at_vgs

UNIT_OHM = 5345.0
LOAD_UNITS = 48
DEGENERATION_UNITS = 1
SIDE_CURRENT = 2.5e-6
RELEASE_TAIL = 1.25e-6
RELEASE_UNITS = 32
AVERAGE_UNITS = 32
BUFFER_CURRENT = 2.5e-6
Q_OFFSET = 0.045

# device, L, gm/ID and current of each role
ROLES = [
    ("pre-gain pair", "nfet_01v8_lvt", 1.0, 20, SIDE_CURRENT),
    ("unit sink", "nfet_01v8", 4.0, 9, 1.25e-6),
    ("pmos source", "pfet_01v8", 2.0, 10, BUFFER_CURRENT),
    ("buffer", "pfet_01v8_lvt", 1.0, 12, BUFFER_CURRENT),
    ("release pair", "nfet_01v8_lvt", 1.0, 20, RELEASE_TAIL),
]


def main():
    print("sizing peak_det at tt")
    print(f"{'role':16s} {'device':15s} {'W':>6s} {'L':>5s} {'gm/ID':>6s} {'VGS':>6s} {'VDSAT':>6s}")
    for role, device, length, gm_id, current in ROLES:
        point = at_gm_id(device, length, gm_id)
        width = width_for(device, length, gm_id, current)
        print(f"{role:16s} {device:15s} {width:6.2f} {length:5.2f} {gm_id:6.1f} {point['vgs']:6.3f} {point['vdsat']:6.3f}")

    # pre-gain from the load and degeneration ratio
    gm = 20 * SIDE_CURRENT
    load = LOAD_UNITS * UNIT_OHM
    gain = load / (DEGENERATION_UNITS * UNIT_OHM + 2 / gm)
    print(f"pre-gain per side {gain:.2f} (load {load / 1e3:.0f} kohm, drop {load * SIDE_CURRENT:.2f} V)")

    # release pairs stay linear across the hold split that a Q offset causes
    release_range = RELEASE_TAIL * (RELEASE_UNITS * UNIT_OHM + 2 / (20 * RELEASE_TAIL))
    split = gain * Q_OFFSET + gain * 0.05
    print(f"release pair linear to {release_range * 1e3:.0f} mV, hold split at {Q_OFFSET * 1e3:.0f} mV offset {split * 1e3:.0f} mV")

    # averaging string against the buffer current
    leak = 2 * gain * Q_OFFSET / (2 * AVERAGE_UNITS * UNIT_OHM)
    print(f"averaging string carries {leak * 1e6:.2f} uA of the {BUFFER_CURRENT * 1e6:.1f} uA buffer current")

    # headroom at slow_cold with the Q peak at the pre-gain output
    print("headroom at slow_cold, 1.62 V, signal at its peak")
    vdd, vmid, swing = 1.62, 0.81, gain * 0.05
    pair = at_gm_id("nfet_01v8_lvt", 1.0, 20, "slow_cold")
    follower = at_gm_id("nfet_01v8_lvt", 1.0, 24, "slow_cold")
    buffer = at_gm_id("pfet_01v8_lvt", 1.0, 12, "slow_cold")
    sink = at_gm_id("nfet_01v8", 4.0, 9, "slow_cold")
    source = at_gm_id("pfet_01v8", 2.0, 10, "slow_cold")
    tail = vmid - pair["vgs"]
    low = vdd - load * SIDE_CURRENT - swing
    high = vdd - load * SIDE_CURRENT + swing
    hold = high - follower["vgs"] - 0.08
    vdet = hold + buffer["vgs"]
    release_tail = hold - gain * Q_OFFSET - pair["vgs"]
    rows = [
        ("tail sink", tail, sink["vdsat"]),
        ("pre-gain pair", low - tail, pair["vdsat"]),
        ("hold follower", vdd - hold, follower["vdsat"]),
        ("buffer source", vdd - vdet, source["vdsat"]),
        ("buffer", vdet, buffer["vdsat"]),
        ("buffer source, offset", vdd - vdet - gain * Q_OFFSET, source["vdsat"]),
        ("release tail, offset", release_tail, sink["vdsat"]),
    ]
    for name, vds, vdsat in rows:
        verdict = "ok" if vds >= vdsat + 0.05 else "SHORT"
        print(f"  {name:14s} VDS {vds:5.2f}  VDSAT {vdsat:5.3f}  {verdict}")
    print(f"vdet near {vdet:.2f} V at slow_cold")


if __name__ == "__main__":
    main()
