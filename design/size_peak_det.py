#!/usr/bin/env python3
"""Peak detector sizing"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gmid import at_current, device_offset, pair_offset  # noqa: E402

NETLIST = Path(__file__).resolve().parent.parent / "cells" / "peak_det.spice"

UNIT_OHM = 5345.0
LOAD_UNITS = 40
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

# device, W, L and current of each role, and the instances that hold it
ROLES = [
    ("pre-gain pair", "nfet_01v8_lvt", 13.0, 2.0, SIDE_CURRENT, "XMQ1 XMQ2 XMR1 XMR2"),
    ("pre-gain tail", "nfet_01v8", 4.0, 8.0, SIDE_CURRENT, "XMT1 XMT2 XMT3 XMT4"),
    ("hold follower", "nfet_01v8_lvt", 8.0, 2.0, DROOP_CURRENT, "XMH1 XMH2 XMH3"),
    ("droop sink", "nfet_01v8", 0.42, 8.0, DROOP_CURRENT, " ".join(f"XMD{index}" for index in range(1, 11))),
    ("shift source", "pfet_01v8", 16.0, 4.0, BUFFER_CURRENT, "XMS1 XMS2 XMS3"),
    ("level shift", "pfet_01v8_lvt", 32.0, 2.0, BUFFER_CURRENT, "XMU1 XMU2 XMU3"),
]


def sigma_vt(device, width, length):
    return 1e3 * device_offset(device, width, length)


def read_netlist():
    """Instances of the peak_det subcircuit: name to (nets, model, W, L)."""
    instances = {}
    inside = False
    for line in NETLIST.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == "peak_det"
        elif words[0].lower().startswith(".ends"):
            inside = False
        elif inside and words[0].upper().startswith("X"):
            params = dict(word.lower().split("=") for word in words if "=" in word)
            nets = [word for word in words[1:] if "=" not in word]
            instances[words[0].upper()] = (nets[:-1], nets[-1], float(params.get("w", 0)), float(params.get("l", 0)))
    return instances


def check_netlist():
    """Compare each role, the load and degeneration units, the replica and the hold with the netlist."""
    instances = read_netlist()
    errors = []
    for role, device, width, length, _, names in ROLES:
        for name in names.split():
            found = instances.get(name)
            if found is None or found[1:] != (f"sky130_fd_pr__{device}", width, length):
                errors.append(f"{role} {name}: {found and found[1:]} in the netlist, {device} W={width} L={length} here")
    loads = [name for name, (_, model, _, _) in instances.items() if name.startswith("XRLQ1") and model == "peak_det_r8"]
    if 8 * len(loads) != LOAD_UNITS:
        errors.append(f"load: {8 * len(loads)} units on one side in the netlist, {LOAD_UNITS} here")
    degeneration = [name for name in instances if name in ("XRQD", "XRRD")]
    if len(degeneration) != 2 * DEGENERATION_UNITS:
        errors.append(f"degeneration: {len(degeneration)} units in the netlist, {2 * DEGENERATION_UNITS} here")
    replica = [name for name, (nets, _, _, _) in instances.items() if name.startswith("XMD") and nets[0] == "h3"]
    if len(replica) != REPLICA_UNITS:
        errors.append(f"replica: {len(replica)} droop units in the netlist, {REPLICA_UNITS} here")
    hold = instances.get("XCH1")
    if hold is None or abs(hold[2] * hold[3] * 2e-15 - HOLD_F) > 0.01 * HOLD_F:
        errors.append(f"hold: {hold and hold[2:]} in the netlist, {HOLD_F * 1e12} pF here")
    return errors


def main():
    print("checking the sizes against cells/peak_det.spice")
    errors = check_netlist()
    for error in errors:
        print(f"  mismatch: {error}")
    if errors:
        return 1

    print("sizing peak_det at tt")
    print(f"{'role':14s} {'device':14s} {'W':>6s} {'L':>5s} {'gm/ID':>6s} {'VGS':>6s} {'VDSAT':>6s} {'sVT mV':>7s}")
    points = {}
    for role, device, width, length, current, _ in ROLES:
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
        ("reference pair MR1/MR2", 1e3 * pair_offset("nfet_01v8_lvt", 13, 2)),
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
        ("agc_amp MI1/MI2", 1e3 * pair_offset("nfet_01v8", 8, 8) / KD),
        ("agc_amp MI3/MI4", 1e3 * pair_offset("pfet_01v8_lvt", 4, 16) * mirror["gm_id"] / pair["gm_id"] / KD),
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
    sys.exit(main())
