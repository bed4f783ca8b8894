* Arbel-Goldminz transconductors

* The cell keeps the original's equation, gm = g1*g2/(g1+g2) + g3*g4/(g3+g4), with M1 to M4 folded
* into one nfet_01v8_lvt pair whose split tails are joined by res_high_po degeneration. The
* complementary p half of the 0.35 um cell does not fit 1.62 V at slow_cold (an n and a p VGS
* plus two VDSAT), so the p pair is dropped and the p loads fold both halves to a push-pull output.
* i(out) = i(M1) - i(M2) through two gain-2 paths: a p mirror on the inp side and a p plus n mirror
* on the inn side. Cascodes raise the output resistance for the x node.

.subckt ag_gm inp inn out ib vdd vss
* bias diode M5, two tail units so each tail carries ib/2
XM5A ib ib vss vss sky130_fd_pr__nfet_01v8 W=12 L=1 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
XM5B ib ib vss vss sky130_fd_pr__nfet_01v8 W=12 L=1 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74

* split tails M3 and M4, weak inversion keeps VDSAT near 75 mV
XM3 s1 ib vss vss sky130_fd_pr__nfet_01v8 W=12 L=1 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
XM4 s2 ib vss vss sky130_fd_pr__nfet_01v8 W=12 L=1 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74

* input pair, gm/ID 16 keeps the sources 0.15 V above vss at slow_cold
XM1 d1 inp s1 vss sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XM2 d2 inn s2 vss sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* degeneration, six resistor units (32 kohm) between the sources
* Rdeg is the R1 unit, so gm*R1 partly tracks as a ratio of like resistors.
XR1 s1 r1 vss sky130_fd_pr__res_high_po W=1.41 L=22
XR2 r1 r2 vss sky130_fd_pr__res_high_po W=1.41 L=22
XR3 r2 r3 vss sky130_fd_pr__res_high_po W=1.41 L=22
XR4 r3 r4 vss sky130_fd_pr__res_high_po W=1.41 L=22
XR5 r4 r5 vss sky130_fd_pr__res_high_po W=1.41 L=22
XR6 r5 s2 vss sky130_fd_pr__res_high_po W=1.41 L=22

* drain loads M6 and M7, wide-swing cascoded diodes
XM6 a1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=1 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XM6C d1 vcp a1 vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XM7 a2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=1 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XM7C d2 vcp a2 vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16

* inp side to out, gain 2 from two load units
XM8A a3 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=1 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XM8B a3 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=1 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XM8CA out vcp a3 vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XM8CB out vcp a3 vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16

* inn side through M9 into the n mirror
XM9A a4 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=1 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XM9B a4 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=1 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XM9CA n3 vcp a4 vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XM9CB n3 vcp a4 vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XM10 a5 n3 vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM10C n3 vcn a5 vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* n mirror output to out
XM11 a6 n3 vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM11C out vcn a6 vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode gate bias, ib/8 in each branch
XMB1 vcp ib vss vss sky130_fd_pr__nfet_01v8 W=3 L=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB2 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB3 vcn vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB4 vcn vcn vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ag_gm


.subckt ag_gm2 inp inn out out2 ib vdd vss
* bias diode M5, two tail units so each tail carries ib/2
XM5A ib ib vss vss sky130_fd_pr__nfet_01v8 W=12 L=1 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
XM5B ib ib vss vss sky130_fd_pr__nfet_01v8 W=12 L=1 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74

* split tails M3 and M4, weak inversion keeps VDSAT near 75 mV
XM3 s1 ib vss vss sky130_fd_pr__nfet_01v8 W=12 L=1 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
XM4 s2 ib vss vss sky130_fd_pr__nfet_01v8 W=12 L=1 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74

* input pair, gm/ID 16 keeps the sources 0.15 V above vss at slow_cold
XM1 d1 inp s1 vss sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XM2 d2 inn s2 vss sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* degeneration, six resistor units (32 kohm) between the sources
* Rdeg is the R1 unit, so gm*R1 partly tracks as a ratio of like resistors.
XR1 s1 r1 vss sky130_fd_pr__res_high_po W=1.41 L=22
XR2 r1 r2 vss sky130_fd_pr__res_high_po W=1.41 L=22
XR3 r2 r3 vss sky130_fd_pr__res_high_po W=1.41 L=22
XR4 r3 r4 vss sky130_fd_pr__res_high_po W=1.41 L=22
XR5 r4 r5 vss sky130_fd_pr__res_high_po W=1.41 L=22
XR6 r5 s2 vss sky130_fd_pr__res_high_po W=1.41 L=22

* drain loads M6 and M7, wide-swing cascoded diodes
XM6 a1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=1 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XM6C d1 vcp a1 vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XM7 a2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=1 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XM7C d2 vcp a2 vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16

* inp side to out, gain 2 from two load units
XM8A a3 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=1 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XM8B a3 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=1 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XM8CA out vcp a3 vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XM8CB out vcp a3 vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16

* inn side through M9 into the n mirror
XM9A a4 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=1 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XM9B a4 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=1 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XM9CA n3 vcp a4 vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XM9CB n3 vcp a4 vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XM10 a5 n3 vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM10C n3 vcn a5 vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* n mirror output to out
XM11 a6 n3 vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM11C out vcn a6 vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* matched second output
XM12A a7 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=1 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XM12B a7 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=1 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XM12CA out2 vcp a7 vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XM12CB out2 vcp a7 vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XM13 a8 n3 vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM13C out2 vcn a8 vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode gate bias, ib/8 in each branch
XMB1 vcp ib vss vss sky130_fd_pr__nfet_01v8 W=3 L=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB2 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB3 vcn vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB4 vcn vcn vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ag_gm2
