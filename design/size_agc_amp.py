#!/usr/bin/env python3
"""AGC integrator sizing"""

import math

from gmid import at_gm_id, width_for

UNIT_OHM = 5345.0
MIM_UNIT_F = 0.91e-12

# amplitude loop
W0 = 2 * math.pi * 1e6
GMC_SHARE = 0.5
KV_PER_I = 2.0
KD = 3.37
AMPLITUDE = 0.05
CROSSOVER_HZ = 25e3

# error stage, measured on its own, and its copy ratio into m
ERROR_GM = 3.8e-6
COPY_RATIO = 3

# output stage current, above what m can push through Rz
OUTPUT_CURRENT = 10e-6

# integral pair in weak inversion, Ki = (I_tail/2)*gm/ID
INTEGRAL_TAIL = 50e-9
INTEGRAL_GM_ID = 30

ROLES = [
    ("op-amp pair", "nfet_01v8_lvt", 2.0, 18, 0.625e-6),
    ("op-amp mirror", "pfet_01v8_lvt", 1.0, 12, 0.625e-6),
    ("output device", "pfet_01v8_lvt", 1.0, 12, OUTPUT_CURRENT),
    ("output sink", "nfet_01v8", 4.0, 9, OUTPUT_CURRENT),
    ("error pair", "nfet_01v8_lvt", 1.0, 22, 0.5e-6),
    ("integral pair", "nfet_01v8", 4.0, 26, INTEGRAL_TAIL / 2),
    ("integral mirror", "pfet_01v8_lvt", 4.0, 22, INTEGRAL_TAIL / 2),
]


def main():
    print("sizing agc_amp at tt")
    print(f"{'role':14s} {'device':15s} {'W':>6s} {'L':>5s} {'gm/ID':>6s} {'VGS':>6s} {'VDSAT':>6s}")
    for role, device, length, gm_id, current in ROLES:
        point = at_gm_id(device, length, gm_id)
        width = width_for(device, length, gm_id, current)
        print(f"{role:14s} {device:15s} {width:6.2f} {length:5.2f} {gm_id:6.1f} {point['vgs']:6.3f} {point['vdsat']:6.3f}")

    # PI network from crossover, zero at a third and ripple pole at ten times
    plant = (W0 / 2) * GMC_SHARE * KV_PER_I * KD * AMPLITUDE
    crossover = 2 * math.pi * CROSSOVER_HZ
    proportional = crossover / plant
    integral = proportional * crossover / 3
    rz = proportional / (ERROR_GM * COPY_RATIO)
    integral_gm = INTEGRAL_TAIL / 2 * INTEGRAL_GM_ID
    ci = integral_gm / integral
    print(f"integral pair Ki {integral_gm * 1e6:.2f} uS from a {INTEGRAL_TAIL * 1e9:.0f} nA tail")
    cr = 1 / (10 * crossover * rz)
    print(f"plant {plant:.3g} 1/s, proportional gain {proportional:.3f}, integral gain {integral:.3g} 1/s")
    print(f"Rz {rz / 1e3:.0f} kohm ({rz / UNIT_OHM:.1f} units), Ci {ci * 1e12:.2f} pF ({ci / MIM_UNIT_F:.1f} units)")

    # zero with the drawn network, 16 units of Rz and 7 of Ci
    drawn_integral = integral_gm / (7 * MIM_UNIT_F)
    print(f"drawn Ci of 7 units puts the zero at {drawn_integral / proportional / crossover:.2f} of crossover")
    print(f"ripple capacitor for a pole at ten times crossover {cr * 1e12:.2f} pF ({cr / MIM_UNIT_F:.1f} units)")

    # op-amp compensation
    gm1 = 18 * 0.625e-6
    gm2 = 12 * OUTPUT_CURRENT
    cc = MIM_UNIT_F
    print(f"op-amp unity gain near {gm1 / (2 * math.pi * cc) / 1e6:.1f} MHz, nulling resistor {1 / gm2 / 1e3:.0f} kohm")

    # headroom at slow_cold with vctl at either end of its range
    print("headroom at slow_cold, 1.62 V, inputs at vdd - 0.4 V")
    vdd = 1.62
    pair = at_gm_id("nfet_01v8_lvt", 2.0, 18, "slow_cold")
    mirror = at_gm_id("pfet_01v8_lvt", 1.0, 12, "slow_cold")
    sink = at_gm_id("nfet_01v8", 4.0, 9, "slow_cold")
    output = at_gm_id("pfet_01v8_lvt", 1.0, 12, "slow_cold")
    # vrep sits only 0.18 V below vdd at slow_cold
    integral_pair = at_gm_id("nfet_01v8", 4.0, 26, "slow_cold")
    integral_mirror = at_gm_id("pfet_01v8_lvt", 4.0, 22, "slow_cold")
    inputs = vdd - 0.4
    tail = inputs - pair["vgs"]
    rows = [
        ("tail sink", tail, sink["vdsat"]),
        ("input pair", vdd - mirror["vgs"] - tail, pair["vdsat"]),
        ("output at 0.2 V", 0.2, sink["vdsat"]),
        ("output at vdd-0.2", 0.2, output["vdsat"]),
        ("integral pair", vdd - integral_mirror["vgs"] - (vdd - 0.18 - integral_pair["vgs"]), integral_pair["vdsat"]),
        ("integral output", 0.18, integral_mirror["vdsat"]),
    ]
    for name, vds, vdsat in rows:
        verdict = "ok" if vds >= vdsat + 0.05 else "SHORT"
        print(f"  {name:18s} VDS {vds:5.2f}  VDSAT {vdsat:5.3f}  {verdict}")


if __name__ == "__main__":
    main()
