#!/usr/bin/env python3
"""Peak detector sizing"""

import math

from gmid import at_current

UNIT_OHM = 5345.0
LOAD_UNITS = 48
DEGENERATION_UNITS = 1
SIDE_CURRENT = 2.5e-6
BUFFER_CURRENT = 1.25e-6
DROOP_CURRENT = 39e-9
REPLICA_UNITS = 8
HOLD_F = 0.6e-12
Q_OFFSET = 0.010
UT = 0.0258
SLOPE_N = 1.3

# vdet - vrep per volt of Q peak, peak_det_sine block bench at tt
KD = 3.8

# Pelgrom VT coefficients of the kit, mV*um
AVT = {"nfet_01v8": 3.356, "nfet_01v8_lvt": 5.456, "pfet_01v8": 5.856, "pfet_01v8_lvt": 10.89}

# device, W, L and current of each role
ROLES = [
    ("pre-gain pair", "nfet_01v8_lvt", 13.0, 2.0, SIDE_CURRENT),
    ("pre-gain tail", "nfet_01v8", 4.0, 8.0, SIDE_CURRENT),
    ("hold follower", "nfet_01v8_lvt", 8.0, 2.0, DROOP_CURRENT),
    ("droop sink", "nfet_01v8", 0.42, 8.0, DROOP_CURRENT),
    ("shift source", "pfet_01v8", 16.0, 4.0, BUFFER_CURRENT),
    ("level shift", "pfet_01v8_lvt", 32.0, 2.0, BUFFER_CURRENT),
]


def sigma_vt(device, width, length):
    return AVT[device] / math.sqrt(width * length)


def main():
    print("sizing peak_det at tt")
    print(f"{'role':14s} {'device':14s} {'W':>6s} {'L':>5s} {'gm/ID':>6s} {'VGS':>6s} {'VDSAT':>6s} {'sVT mV':>7s}")
    points = {}
    for role, device, width, length, current in ROLES:
        found = at_current(device, width, length, current)
        points[role] = found
        print(f"{role:14s} {device:14s} {width:6.2f} {length:5.2f} {found['gm_id']:6.1f} {found['vgs']:6.3f} "
              f"{found['vdsat']:6.3f} {sigma_vt(device, width, length):7.2f}")

    # pre-gain from the load and degeneration ratio
    gm = points["pre-gain pair"]["gm_id"] * SIDE_CURRENT
    load = LOAD_UNITS * UNIT_OHM
    gain = load / (DEGENERATION_UNITS * UNIT_OHM + 2 / gm)
    print(f"pre-gain per side {gain:.2f} (load {load / 1e3:.0f} kohm, drop {load * SIDE_CURRENT:.2f} V)")

    # hold time constant and droop ripple
    tau = HOLD_F * SLOPE_N * UT / DROOP_CURRENT
    ripple = DROOP_CURRENT * 1e-6 / HOLD_F
    print(f"hold small-signal time constant {tau * 1e6:.2f} us, droop {ripple * 1e3:.0f} mV a cycle")

    # averaging string current with Q offset
    split = 2 * gain * Q_OFFSET
    print(f"Q offset {Q_OFFSET * 1e3:.0f} mV splits s1 and s2 by {split * 1e3:.0f} mV, "
          f"{split / (2 * 32 * UNIT_OHM) * 1e6:.2f} uA of the {BUFFER_CURRENT * 1e6:.2f} uA shift current")

    # amplitude mismatch budget, each term as sigma of the Q peak
    print("amplitude mismatch budget, sigma referred to the Q peak")
    tail = points["pre-gain tail"]
    shift = points["level shift"]
    source = points["shift source"]
    droop = points["droop sink"]
    holds = math.sqrt(0.5 + 1.0)
    terms = [
        # the reference pair adds one for one to the 50 mV reference
        ("reference pair MR1/MR2", math.sqrt(2) * sigma_vt("nfet_01v8_lvt", 13, 2)),
        # the Q pair's own offset cancels in the averaged peaks
        ("Q pair MQ1/MQ2", 0.0),
        # mean of the Q tails against mean of the reference tails, as a load drop
        ("tails MT1 to MT4", load * SIDE_CURRENT * tail["gm_id"] * sigma_vt("nfet_01v8", 4, 8) / gain),
        ("hold followers MH1 to MH3", holds * sigma_vt("nfet_01v8_lvt", 8, 2) / KD),
        ("level shifts MU1 to MU3", holds * sigma_vt("pfet_01v8_lvt", 32, 2) / KD),
        ("shift sources MS1 to MS3",
         holds * sigma_vt("pfet_01v8", 16, 4) * source["gm_id"] / shift["gm_id"] / KD),
        ("droop sinks MD1 to MD10",
         math.sqrt(0.5 + 1 / REPLICA_UNITS) * SLOPE_N * UT * 1e3 * droop["gm_id"] * 1e-3
         * sigma_vt("nfet_01v8", 0.42, 8) / KD),
    ]
    # agc_amp integral pair and mirror, at vdet
    pair = at_current("nfet_01v8", 8, 8, 16e-9)
    mirror = at_current("pfet_01v8_lvt", 4, 16, 16e-9)
    terms += [
        ("agc_amp MI1/MI2", math.sqrt(2) * sigma_vt("nfet_01v8", 8, 8) / KD),
        ("agc_amp MI3/MI4", math.sqrt(2) * sigma_vt("pfet_01v8_lvt", 4, 16) * mirror["gm_id"] / pair["gm_id"] / KD),
    ]
    for name, value in terms:
        print(f"  {name:26s} {value:5.2f} mV peak  {2 * value:5.2f} mVpp")
    total = math.sqrt(sum(value ** 2 for _, value in terms))
    print(f"  {'sum':26s} {total:5.2f} mV peak  {2 * total:5.2f} mVpp (at most 5 mVpp)")

    # Q input load, which adds to C2
    cox = 8.4e-3
    area = 13 * 2
    bootstrap = 1 / (1 + gm * DEGENERATION_UNITS * UNIT_OHM / 2)
    cin = area * cox * (0.5 * bootstrap + 0.25) * 1e-12
    print(f"Q pair gate adds about {cin * 1e15:.0f} fF to out_q (peak_det_cin block bench measures it)")


if __name__ == "__main__":
    main()
