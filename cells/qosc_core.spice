* Single-VDGA quadrature oscillator core

.include vdga.spice
.include cap_array.spice

.subckt qosc_core x w fsel2 fsel1 fsel0 ib_a ib_b ib_c vmid vdd vss

* transconductor core, p on w and n on x
XVDGA w x z x w ib_a ib_b ib_c vmid vdd vss vdga

* R1, three resistor units from z to vmid
XR1A z r1a vss sky130_fd_pr__res_high_po W=1.41 L=22
XR1B r1a r1b vss sky130_fd_pr__res_high_po W=1.41 L=22
XR1C r1b vmid vss sky130_fd_pr__res_high_po W=1.41 L=22

* C1 on z and C2 on x, one code for both
XC1 z fsel2 fsel1 fsel0 vmid vdd vss cap_array
XC2 x fsel2 fsel1 fsel0 vmid vdd vss cap_array

.ends qosc_core
