* Voltage differencing gain amplifier

.include ag_gm.spice

.subckt vdga p n z x w ib_a ib_b ib_c vmid vdd vss

* gmA drives z from p - n
XGMA p n z ib_a vdd vss ag_gm

* gmB senses z against vmid, matched outputs on x and w
XGMB z vmid x w ib_b vdd vss ag_gm2

* gmC in unity feedback loads w with 1/gmC
XGMC vmid w w ib_c vdd vss ag_gm

.ends vdga
