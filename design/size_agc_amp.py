#!/usr/bin/env python3
"""AGC integrator sizing"""

import math

from gmid import at_current, pair_offset

UNIT_OHM = 5345.0
MIM_UNIT_F = 0.9e-12
UT = 0.0258

# PI network
RZ_UNITS = 14
CI_UNITS = 14
COPY_RATIO = 1

# error pair transconductance into m, agc_amp_step block bench (13 mV of vctl for 20 mV at tt, Rz 16 units)
ERROR_GM = 0.65 / (16 * UNIT_OHM)

# integral pair in weak inversion, each side half the tail
INTEGRAL_TAIL = 33e-9

# detector small-signal time constant at tt, from 2 mV steps of a 50 mV sine into peak_det
DETECTOR_TAU = 0.8e-6
RIPPLE_POLE = 1 / (32 * UNIT_OHM / 2 * 0.9e-12)

# envelope crossover at each corner, vref_step.crossover_khz
CROSSOVER_KHZ = {"slow_cold": 65.0, "tt": 48.0, "fast_hot": 25.7}

# bias current scale of each corner against tt, bias_start.iref_ua
BIAS_SCALE = {"slow_cold": 6.9 / 10.2, "tt": 1.0, "fast_hot": 16.8 / 10.2}

# vrep below vdd in the locked circuit, opamp_loop.vrep_below_vdd_v
VREP_BELOW_VDD = {"slow_cold": 0.293, "tt": 0.548, "fast_hot": 0.908}

KD = 3.8

ROLES = [
    ("op-amp pair", "nfet_01v8_lvt", 2.0, 2.0, 0.625e-6),
    ("op-amp mirror", "pfet_01v8_lvt", 2.0, 1.0, 0.625e-6),
    ("output device", "pfet_01v8_lvt", 16.0, 1.0, 10e-6),
    ("output sink", "nfet_01v8", 8.0, 4.0, 10e-6),
    ("error pair", "nfet_01v8_lvt", 4.0, 1.0, 0.5e-6),
    ("integral pair", "nfet_01v8", 8.0, 8.0, INTEGRAL_TAIL / 2),
    ("integral mirror", "pfet_01v8_lvt", 4.0, 16.0, INTEGRAL_TAIL / 2),
    ("reference diode", "pfet_01v8_lvt", 8.0, 16.0, INTEGRAL_TAIL),
]


def main():
    print("sizing agc_amp at tt")
    print(f"{'role':16s} {'device':14s} {'W':>6s} {'L':>5s} {'gm/ID':>6s} {'VGS':>6s} {'VDSAT':>6s}")
    points = {}
    for role, device, width, length, current in ROLES:
        found = at_current(device, width, length, current)
        points[role] = found
        print(f"{role:16s} {device:14s} {width:6.2f} {length:5.2f} {found['gm_id']:6.1f} {found['vgs']:6.3f} "
              f"{found['vdsat']:6.3f}")

    # PI gains from the drawn network
    rz = RZ_UNITS * UNIT_OHM
    ci = CI_UNITS * MIM_UNIT_F
    proportional = COPY_RATIO * ERROR_GM * rz
    integral_gm = INTEGRAL_TAIL / 2 * points["integral pair"]["gm_id"]
    integral = integral_gm / ci
    zero = integral / proportional
    print(f"Kp {proportional:.2f}, Ki {integral:.3g} 1/s from {integral_gm * 1e9:.0f} nS into {ci * 1e12:.1f} pF, "
          f"PI zero {zero / (2 * math.pi) / 1e3:.1f} kHz")

    # envelope crossover against the PI zero and the detector pole
    print(f"detector pole {1 / (2 * math.pi * DETECTOR_TAU) / 1e3:.0f} kHz, ripple filter {RIPPLE_POLE / (2 * math.pi) / 1e6:.1f} MHz")
    for corner, khz in CROSSOVER_KHZ.items():
        crossover = 2 * math.pi * khz * 1e3
        lead = math.degrees(math.atan(crossover / zero))
        print(f"  {corner:10s} crossover {khz:5.1f} kHz, {crossover / zero:4.1f} times the zero, zero lead {lead:4.1f} deg")

    # integral pair and mirror offsets at vdet, referred to the Q peak
    pair = 1e3 * pair_offset("nfet_01v8", 8, 8)
    mirror = (1e3 * pair_offset("pfet_01v8_lvt", 4, 16)
              * points["integral mirror"]["gm_id"] / points["integral pair"]["gm_id"])
    print(f"integral pair offset {pair:.2f} mV at vdet ({2 * pair / KD:.2f} mVpp of Q), "
          f"mirror {mirror:.2f} mV ({2 * mirror / KD:.2f} mVpp of Q)")

    # headroom at the locked common mode of each corner
    print("headroom at the locked common mode, inputs at vrep, summing node at the reference diode")
    for corner, below in VREP_BELOW_VDD.items():
        vdd = {"slow_cold": 1.62, "tt": 1.8, "fast_hot": 1.98}[corner]
        scale = BIAS_SCALE[corner]
        integral = at_current("nfet_01v8", 8, 8, scale * INTEGRAL_TAIL / 2, corner)
        mirror = at_current("pfet_01v8_lvt", 4, 16, scale * INTEGRAL_TAIL / 2, corner)
        error = at_current("nfet_01v8_lvt", 4, 1, scale * 0.5e-6, corner)
        load = at_current("pfet_01v8_lvt", 4, 1, scale * 0.5e-6, corner)
        inputs = vdd - below
        rows = [
            ("integral pair", (vdd - mirror["vgs"]) - (inputs - integral["vgs"]), integral["vdsat"]),
            ("integral output", mirror["vgs"], mirror["vdsat"]),
            ("error pair", (vdd - load["vgs"]) - (inputs - error["vgs"]), error["vdsat"]),
        ]
        for name, vds, vdsat in rows:
            verdict = "ok" if vds >= vdsat + 0.05 else "SHORT"
            print(f"  {corner:10s} {name:16s} VDS {vds:5.2f}  VDSAT {vdsat:5.3f}  {verdict}")


if __name__ == "__main__":
    main()
