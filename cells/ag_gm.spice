* Arbel-Goldminz transconductors

* The cell keeps the original's equation, gm = g1*g2/(g1+g2) + g3*g4/(g3+g4), with M1 to M4 folded
* into one nfet_01v8_lvt pair whose split tails are joined by res_high_po degeneration. The
* complementary p half of the 0.35 um cell does not fit 1.62 V at slow_cold (an n and a p VGS
* plus two VDSAT), so the p pair is dropped and the p loads fold both halves to a push-pull output.
* i(out) = i(M1) - i(M2) through two gain-2 paths: a p mirror on the inp side and a p plus n mirror
* on the inn side. Cascodes raise the output resistance for the x node.

.subckt ag_gm inp inn out ib vdd vss
* bias diode M5, two tail units so each tail carries ib/2
XM5A ib ib vss vss sky130_fd_pr__nfet_01v8 W=20 L=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XM5B ib ib vss vss sky130_fd_pr__nfet_01v8 W=20 L=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* split tails M3 and M4, weak inversion keeps VDSAT near 75 mV
* L=2 halves their share of the offset through the degeneration.
XM3 s1 ib vss vss sky130_fd_pr__nfet_01v8 W=20 L=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XM4 s2 ib vss vss sky130_fd_pr__nfet_01v8 W=20 L=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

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
* The p mirror units run near gm/ID 6.5 with L=1.2, so their area grows without slowing the
* d1 and d2 poles, which set the cell's phase lag and through it the I/Q ratio. Their offset
* still dominates.
XM6 a1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1.2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XM6C d1 vcp a1 vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XM7 a2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1.2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XM7C d2 vcp a2 vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16

* inp side to out, gain 2 from two load units
XM8A a3 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1.2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XM8B a3 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1.2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XM8CA out vcp a3 vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XM8CB out vcp a3 vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16

* inn side through M9 into the n mirror
* The n mirror is regular VT because its VT mismatch is about a third lower than the lvt
* device's at equal area.
XM9A a4 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1.2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XM9B a4 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1.2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XM9CA n3 vcp a4 vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XM9CB n3 vcp a4 vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XM10 a5 n3 vss vss sky130_fd_pr__nfet_01v8 W=2.1 L=1 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
XM10C n3 vcn a5 vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* n mirror output to out
XM11 a6 n3 vss vss sky130_fd_pr__nfet_01v8 W=2.1 L=1 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
XM11C out vcn a6 vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode gate bias, ib/8 in each branch
* MB1 keeps the L of M5 so the ratio holds. MB2 and MB3 at L=5 set the p mirror VDS near 0.43 V.
XMB1 vcp ib vss vss sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB2 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB3 vcn vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB4 vcn vcn vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ag_gm


.subckt ag_gm2 inp inn out out2 ib vdd vss
* bias diode M5, two tail units so each tail carries ib/2
XM5A ib ib vss vss sky130_fd_pr__nfet_01v8 W=20 L=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XM5B ib ib vss vss sky130_fd_pr__nfet_01v8 W=20 L=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* split tails M3 and M4, weak inversion keeps VDSAT near 75 mV
* L=2 halves their share of the offset through the degeneration.
XM3 s1 ib vss vss sky130_fd_pr__nfet_01v8 W=20 L=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XM4 s2 ib vss vss sky130_fd_pr__nfet_01v8 W=20 L=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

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
* The p mirror units run near gm/ID 6.5 with L=1.2, so their area grows without slowing the
* d1 and d2 poles, which set the cell's phase lag and through it the I/Q ratio. Their offset
* still dominates.
XM6 a1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1.2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XM6C d1 vcp a1 vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XM7 a2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1.2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XM7C d2 vcp a2 vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16

* inp side to out, gain 2 from two load units
XM8A a3 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1.2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XM8B a3 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1.2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XM8CA out vcp a3 vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XM8CB out vcp a3 vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16

* inn side through M9 into the n mirror
* The n mirror is regular VT because its VT mismatch is about a third lower than the lvt
* device's at equal area.
XM9A a4 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1.2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XM9B a4 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1.2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XM9CA n3 vcp a4 vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XM9CB n3 vcp a4 vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XM10 a5 n3 vss vss sky130_fd_pr__nfet_01v8 W=2.1 L=1 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
XM10C n3 vcn a5 vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* n mirror output to out
XM11 a6 n3 vss vss sky130_fd_pr__nfet_01v8 W=2.1 L=1 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
XM11C out vcn a6 vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* matched second output
XM12A a7 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1.2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XM12B a7 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1.2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XM12CA out2 vcp a7 vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XM12CB out2 vcp a7 vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XM13 a8 n3 vss vss sky130_fd_pr__nfet_01v8 W=2.1 L=1 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
XM13C out2 vcn a8 vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode gate bias, ib/8 in each branch
* MB1 keeps the L of M5 so the ratio holds. MB2 and MB3 at L=5 set the p mirror VDS near 0.43 V.
XMB1 vcp ib vss vss sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB2 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB3 vcn vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB4 vcn vcn vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ag_gm2
