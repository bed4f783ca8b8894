* Degenerated transconductors for the VDGA

* This is not the complementary Arbel-Goldminz cell of the 0.35 um original. Its p half does not fit
* 1.62 V at slow_cold (an n and a p VGS plus two VDSAT), so each cell is a class-A nfet_01v8_lvt pair
* with split tails joined by res_high_po degeneration, gm = 2/(Rdeg + 1/g1 + 1/g2) with the gain-2
* output, tuned by ib. The output current is bounded by the tails, so the core clips hard when driven
* past lock. i(out) = i(M1) - i(M2) through two gain-2 paths: a p mirror on the inp side and a p plus n
* mirror on the inn side, whose extra pole and offset belong to the inn side only. Cascodes raise the
* output resistance for the x node.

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
* still dominates. The cascodes are W=16 so that mirror and cascode both fit under the mirror's
* own VSG at fast_hot, where the low-Vt threshold leaves about 0.12 V for the two margins together.
XM6 a1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1.2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XM6C d1 vcp a1 vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XM7 a2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1.2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XM7C d2 vcp a2 vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9

* inp side to out, gain 2 from two load units
XM8A a3 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1.2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XM8B a3 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1.2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XM8CA out vcp a3 vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XM8CB out vcp a3 vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9

* inn side through M9 into the n mirror
* The n mirror is regular VT because its VT mismatch is about a third lower than the lvt
* device's at equal area.
XM9A a4 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1.2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XM9B a4 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1.2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XM9CA n3 vcp a4 vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XM9CB n3 vcp a4 vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XM10 a5 n3 vss vss sky130_fd_pr__nfet_01v8 W=2.1 L=1 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
XM10C n3 vcn a5 vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* n mirror output to out
XM11 a6 n3 vss vss sky130_fd_pr__nfet_01v8 W=2.1 L=1 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
XM11C out vcn a6 vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode gate bias, ib/8 in each branch
* MB1 keeps the L of M5 so the ratio holds.
XMB1 vcp ib vss vss sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* p cascode bias, four L=0.5 units in series
* The stack is built from the cascodes' own L, so vcp follows their VT and the mirror units keep
* VDSAT + 50 mV and the cascodes VDSAT + 60 mV from slow_cold to fast_hot. One long device did not track.
XMB2A vcp vcp vb1 vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB2B vb1 vcp vb2 vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB2C vb2 vcp vb3 vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB2D vb3 vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* matched stack feeding the n cascode bias
XMB3A vcn vcp vc1 vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB3B vc1 vcp vc2 vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB3C vc2 vcp vc3 vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB3D vc3 vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* n cascode bias, L=10 keeps the n mirror units 50 mV clear of VDSAT at slow_cold
XMB4 vcn vcn vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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
* still dominates. The cascodes are W=16 so that mirror and cascode both fit under the mirror's
* own VSG at fast_hot, where the low-Vt threshold leaves about 0.12 V for the two margins together.
XM6 a1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1.2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XM6C d1 vcp a1 vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XM7 a2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1.2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XM7C d2 vcp a2 vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9

* inp side to out, gain 2 from two load units
XM8A a3 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1.2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XM8B a3 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1.2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XM8CA out vcp a3 vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XM8CB out vcp a3 vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9

* inn side through M9 into the n mirror
* The n mirror is regular VT because its VT mismatch is about a third lower than the lvt
* device's at equal area.
XM9A a4 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1.2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XM9B a4 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1.2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XM9CA n3 vcp a4 vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XM9CB n3 vcp a4 vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XM10 a5 n3 vss vss sky130_fd_pr__nfet_01v8 W=2.1 L=1 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
XM10C n3 vcn a5 vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* n mirror output to out
XM11 a6 n3 vss vss sky130_fd_pr__nfet_01v8 W=2.1 L=1 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
XM11C out vcn a6 vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* matched second output
XM12A a7 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1.2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XM12B a7 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1.2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XM12CA out2 vcp a7 vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XM12CB out2 vcp a7 vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XM13 a8 n3 vss vss sky130_fd_pr__nfet_01v8 W=2.1 L=1 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
XM13C out2 vcn a8 vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode gate bias, ib/8 in each branch
* MB1 keeps the L of M5 so the ratio holds.
XMB1 vcp ib vss vss sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* p cascode bias, four L=0.5 units in series
* The stack is built from the cascodes' own L, so vcp follows their VT and the mirror units keep
* VDSAT + 50 mV and the cascodes VDSAT + 60 mV from slow_cold to fast_hot. One long device did not track.
XMB2A vcp vcp vb1 vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB2B vb1 vcp vb2 vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB2C vb2 vcp vb3 vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB2D vb3 vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* matched stack feeding the n cascode bias
XMB3A vcn vcp vc1 vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB3B vc1 vcp vc2 vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB3C vc2 vcp vc3 vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB3D vc3 vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* n cascode bias, L=10 keeps the n mirror units 50 mV clear of VDSAT at slow_cold
XMB4 vcn vcn vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ag_gm2
