#!/usr/bin/env python3
"""Q offset servo sizing"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gmid import at_current, pair_offset  # noqa: E402

# bias: one quarter finger of bias_cgm's 5 uA unit
IB = 5e-6 / 16
SENSE_TAIL = IB / 4
OUTPUT_TAIL = 7 * IB

# plant: a current into w returns on out_q through 1/gmC
GM_C = 63e-6
WORST_OFFSET = 48e-3

# passives
C_UNIT = 21.2 * 21.2 * 2e-15
INTEGRATOR_UNITS = 4
FILTER_UNITS = 3
R_NARROW = 325.0 * 50 / 0.35
FILTER_RESISTORS = 10
R_DEGENERATION = 325.0 * 22 / 0.69
DEGENERATION_UNITS = 9

# operating points: name, device, W, L, current
DEVICES = [
    ("XM1/XM2", "nfet_01v8", 2.0, 8.0, SENSE_TAIL / 2),
    ("XM1C/XM2C", "nfet_01v8_lvt", 16.0, 0.5, SENSE_TAIL / 2),
    ("XM3/XM4", "pfet_01v8_lvt", 1.0, 16.0, SENSE_TAIL / 2),
    ("XMT", "nfet_01v8", 1.0, 16.0, SENSE_TAIL),
    ("XMT2/XMT3", "nfet_01v8", 7.0, 4.0, OUTPUT_TAIL),
    ("XM5/XM6", "nfet_01v8_lvt", 2.0, 1.0, OUTPUT_TAIL),
    ("XM7/XM8", "pfet_01v8_lvt", 4.0, 4.0, OUTPUT_TAIL),
]


def main():
    print("operating points at tt")
    points = {}
    for name, device, width, length, current in DEVICES:
        point = at_current(device, width, length, current, "tt")
        points[name] = point
        print(f"  {name:<10} {device:<14} W={width:4.1f} L={length:4.1f} I={current * 1e9:6.0f} nA "
              f"gm/ID={point['gm_id']:5.1f} VGS={point['vgs']:.3f} VDSAT={point['vdsat']:.3f}")

    # loop from the two transconductances and the integrator
    gm_sense = points["XM1/XM2"]["gm_id"] * SENSE_TAIL / 2
    g_output = points["XM5/XM6"]["gm_id"] * OUTPUT_TAIL
    resistance = DEGENERATION_UNITS * R_DEGENERATION + 2 / g_output
    gm_output = 2 / resistance
    full_scale = OUTPUT_TAIL * resistance
    c_integrator = INTEGRATOR_UNITS * C_UNIT
    crossover = gm_sense * gm_output / GM_C / (2 * math.pi * c_integrator)
    pole = 1 / (2 * math.pi * FILTER_RESISTORS * R_NARROW * FILTER_UNITS * C_UNIT)
    print("\nloop at tt")
    print(f"  sense gm = {gm_sense * 1e6:.2f} uS, output gm = {gm_output * 1e6:.1f} uS, "
          f"full scale +-{2 * OUTPUT_TAIL * 1e6:.2f} uA at +-{full_scale:.2f} V on vint")
    print(f"  plant 1/gmC = {1 / GM_C / 1e3:.1f} kohm, range +-{2 * OUTPUT_TAIL / GM_C * 1e3:.0f} mV of out_q "
          f"against {WORST_OFFSET * 1e3:.0f} mV worst seed")
    # the tables take the sense pair's gm/ID at L=4, and q_servo_loop measures about 4.7 kHz
    print(f"  crossover = {crossover / 1e3:.1f} kHz from the tables, ripple filter pole = {pole / 1e3:.0f} kHz")
    print(f"  loop gain at 1 MHz = {20 * math.log10(crossover / 1e6 * pole / 1e6):.0f} dB")

    # input offset, pair plus mirror referred through the gm/ID ratio
    pair = pair_offset("nfet_01v8", 2.0, 8.0)
    mirror = pair_offset("pfet_01v8_lvt", 1.0, 16.0) * points["XM3/XM4"]["gm_id"] / points["XM1/XM2"]["gm_id"]
    print(f"  offset sigma = {math.hypot(pair, mirror) * 1e3:.2f} mV (pair {pair * 1e3:.2f}, mirror {mirror * 1e3:.2f})")
    print(f"  supply current = {(IB + SENSE_TAIL + 2 * OUTPUT_TAIL) * 1e6:.2f} uA with ib")

    print("\nheadroom at slow_cold, vdd = 1.62 V, vmid = 0.81 V, vint at vmid")
    vdd, vmid = 1.62, 0.81
    cold = {name: at_current(device, width, length, current, "slow_cold")
            for name, device, width, length, current in DEVICES}
    tail = vmid - cold["XM1/XM2"]["vgs"]
    cascode_source = vmid - cold["XM1C/XM2C"]["vgs"]
    mirror_gate = vdd - cold["XM3/XM4"]["vgs"]
    output_source = vmid - cold["XM5/XM6"]["vgs"]
    mirror_output = vdd - cold["XM7/XM8"]["vgs"]
    rows = [
        ("XMT", tail, cold["XMT"]["vdsat"]),
        ("XM1/XM2", cascode_source - tail, cold["XM1/XM2"]["vdsat"]),
        ("XM1C", mirror_gate - cascode_source, cold["XM1C/XM2C"]["vdsat"]),
        ("XM4", vdd - vmid, cold["XM3/XM4"]["vdsat"]),
        ("XMT2/XMT3", output_source, cold["XMT2/XMT3"]["vdsat"]),
        ("XM6", mirror_output - output_source, cold["XM5/XM6"]["vdsat"]),
        ("XM8", vdd - vmid, cold["XM7/XM8"]["vdsat"]),
    ]
    print(f"  {'device':<10} {'VDS':>6} {'VDSAT':>6} {'margin':>7}")
    for name, vds, vdsat in rows:
        flag = "ok" if vds >= vdsat + 0.05 else "SHORT"
        print(f"  {name:<10} {vds:6.3f} {vdsat:6.3f} {vds - vdsat:7.3f}  {flag}")
    print(f"  vint swings from {cascode_source + cold['XM1C/XM2C']['vdsat']:.2f} to "
          f"{vdd - cold['XM3/XM4']['vdsat']:.2f} V, the output saturates inside +-{full_scale:.2f} V of vmid")


if __name__ == "__main__":
    main()
