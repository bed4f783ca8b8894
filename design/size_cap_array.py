#!/usr/bin/env python3
"""Size the cap_array units and switches."""

import math

DENSITY = 2e-15
UNIT_SIDE = 20.0
# fringe and wiring on each top node of the drawn array, from its extraction
PARASITIC = 0.95e-12
FIXED_UNITS = 8
SWITCHED_UNITS = 7
FREQ = 1e6
# loss of the whole array at tt from the cap_array_c bench, millidegrees by code
LOSS_MDEG = {3: 24.9, 7: 44.9}


def main():
    print("sizing cap_array")
    unit = DENSITY * UNIT_SIDE ** 2
    print(f"  unit {UNIT_SIDE} x {UNIT_SIDE} um gives {unit * 1e12:.3f} pF")
    for code in range(8):
        units = FIXED_UNITS + code
        print(f"  code {code}: {units} units, {units * unit * 1e12:.2f} pF drawn, "
              f"{(units * unit + PARASITIC) * 1e12:.2f} pF with the extracted parasitic")
    omega = 2 * math.pi * FREQ
    print("switch resistance implied by the bench loss at tt")
    for code, loss in LOSS_MDEG.items():
        switched = code
        share = switched / (FIXED_UNITS + switched)
        resistance = math.radians(loss / 1000) / (unit * omega * share)
        print(f"  code {code}: loss {loss} mdeg, R_on about {resistance:.0f} ohm a unit, "
              f"R*C*w {resistance * unit * omega * 100:.3f} % (limit 0.5 %)")


if __name__ == "__main__":
    main()
