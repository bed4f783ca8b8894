* peak detector

* eight resistor units in series
.subckt peak_det_r8 a b vss
XR1 a n1 vss sky130_fd_pr__res_high_po W=1.41 L=22
XR2 n1 n2 vss sky130_fd_pr__res_high_po W=1.41 L=22
XR3 n2 n3 vss sky130_fd_pr__res_high_po W=1.41 L=22
XR4 n3 n4 vss sky130_fd_pr__res_high_po W=1.41 L=22
XR5 n4 n5 vss sky130_fd_pr__res_high_po W=1.41 L=22
XR6 n5 n6 vss sky130_fd_pr__res_high_po W=1.41 L=22
XR7 n6 n7 vss sky130_fd_pr__res_high_po W=1.41 L=22
XR8 n7 b vss sky130_fd_pr__res_high_po W=1.41 L=22
.ends peak_det_r8

.subckt peak_det in vref_amp vmid vdet vrep ib vdd vss

* bias diode and unit sinks
XMB0 ib ib vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
* tails at 32 um2, since the Q tails against the reference tails shift the pre-gain level
XMT1 tq1 ib vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMT2 tq2 ib vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMT3 tr1 ib vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMT4 tr2 ib vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMB1 pb ib vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2 pb pb vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* pre-gain, Q path
* Q and reference pairs alike at 26 um2, because the reference pair's offset adds one for one to the
* 50 mV reference. The Q pair's gate adds about 75 fF to out_q (peak_det_cin block bench).
XMQ1 dq1 in tq1 vss sky130_fd_pr__nfet_01v8_lvt W=13 L=2 nf=2 ad=1.885 as=3.77 pd=13.58 ps=27.16
XMQ2 dq2 vmid tq2 vss sky130_fd_pr__nfet_01v8_lvt W=13 L=2 nf=2 ad=1.885 as=3.77 pd=13.58 ps=27.16
XRQD tq1 tq2 vss sky130_fd_pr__res_high_po W=1.41 L=22
* loads of 40 units each
* The drop follows ib_det times R, which the constant-gm bias makes largest at ss, 85 C and low R.
* With 48 units MR1 kept only 72 mV of VDS there at 1.62 V, the reference compressed by a third
* and Q locked at 60 mVpp.
XRLQ11 vdd lq11 vss peak_det_r8
XRLQ12 lq11 lq12 vss peak_det_r8
XRLQ13 lq12 lq13 vss peak_det_r8
XRLQ14 lq13 lq14 vss peak_det_r8
XRLQ15 lq14 dq1 vss peak_det_r8
XRLQ21 vdd lq21 vss peak_det_r8
XRLQ22 lq21 lq22 vss peak_det_r8
XRLQ23 lq22 lq23 vss peak_det_r8
XRLQ24 lq23 lq24 vss peak_det_r8
XRLQ25 lq24 dq2 vss peak_det_r8

* pre-gain, reference path
XMR1 dr1 vref_amp tr1 vss sky130_fd_pr__nfet_01v8_lvt W=13 L=2 nf=2 ad=1.885 as=3.77 pd=13.58 ps=27.16
XMR2 dr2 vmid tr2 vss sky130_fd_pr__nfet_01v8_lvt W=13 L=2 nf=2 ad=1.885 as=3.77 pd=13.58 ps=27.16
XRRD tr1 tr2 vss sky130_fd_pr__res_high_po W=1.41 L=22
XRLR11 vdd lr11 vss peak_det_r8
XRLR12 lr11 lr12 vss peak_det_r8
XRLR13 lr12 lr13 vss peak_det_r8
XRLR14 lr13 lr14 vss peak_det_r8
XRLR15 lr14 dr1 vss peak_det_r8
XRLR21 vdd lr21 vss peak_det_r8
XRLR22 lr21 lr22 vss peak_det_r8
XRLR23 lr22 lr23 vss peak_det_r8
XRLR24 lr23 lr24 vss peak_det_r8
XRLR25 lr24 dr2 vss peak_det_r8

* hold followers and replica
XMH1 vdd dq2 h1 vss sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMH2 vdd dq1 h2 vss sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMH3 vdd dr2 h3 vss sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* 0.6 pF holds, so the hold answers a small amplitude step within about 0.8 us
XCH1 h1 vss sky130_fd_pr__cap_mim_m3_1 W=17.3 L=17.3
XCH2 h2 vss sky130_fd_pr__cap_mim_m3_1 W=17.3 L=17.3

* droop and replica sinks
* About 39 nA of droop on each hold sets the hold's time constant, C*n*UT/I, and the replica runs
* at eight droop units so the hold level matches it at lock.
XMB3 nd pb vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMD0 nd nd vss vss sky130_fd_pr__nfet_01v8 W=13.2 L=8 nf=4 ad=1.914 as=2.871 pd=15.04 ps=22.56
XMD1 h1 nd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD2 h2 nd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD3 h3 nd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD4 h3 nd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD5 h3 nd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD6 h3 nd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD7 h3 nd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD8 h3 nd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD9 h3 nd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD10 h3 nd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* level-shift buffers and averaging
* The shifts run at 1.25 uA from long sources and wide low-Vt followers, so s1 and s2 stay about
* 0.18 V clear of triode at slow_cold with Q offset by 10 mV, where the pre-gain drop is smallest.
* The long averaging string keeps the 0.12 V that such an offset puts between s1 and s2 from
* starving the higher follower.
XMS1 s1 pb vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMS2 s2 pb vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMS3 vrep pb vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMU1 vss h1 s1 s1 sky130_fd_pr__pfet_01v8_lvt W=32 L=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XMU2 vss h2 s2 s2 sky130_fd_pr__pfet_01v8_lvt W=32 L=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XMU3 vss h3 vrep vrep sky130_fd_pr__pfet_01v8_lvt W=32 L=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XRA1 s1 ma1 vss peak_det_r8
XRA2 ma1 ma2 vss peak_det_r8
XRA3 ma2 ma3 vss peak_det_r8
XRA4 ma3 vdet vss peak_det_r8
XRA5 s2 mb1 vss peak_det_r8
XRA6 mb1 mb2 vss peak_det_r8
XRA7 mb2 mb3 vss peak_det_r8
XRA8 mb3 vdet vss peak_det_r8

* ripple filter, the string's 86 kohm with 0.9 pF puts a pole near 2 MHz
XCF1 vdet vss sky130_fd_pr__cap_mim_m3_1 W=21.2 L=21.2

* fast release on the mean of the holds
* Each hold has its own degenerated pair against the replica hold, and the two pairs sum their
* currents into pr and into pq. Because each pair is odd about its balance, a Q offset that lifts
* one hold and lowers the other leaves the crossing at mean(h1, h2) = h3, so the release ignores it.
XMC1A pr h1 ta vss sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMC2A pq h3 tc vss sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMC1B pr h2 tb vss sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMC2B pq h3 td vss sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XRCA1 ta rca1 vss peak_det_r8
XRCA2 rca1 rca2 vss peak_det_r8
XRCA3 rca2 rca3 vss peak_det_r8
XRCA4 rca3 tc vss peak_det_r8
XRCB1 tb rcb1 vss peak_det_r8
XRCB2 rcb1 rcb2 vss peak_det_r8
XRCB3 rcb2 rcb3 vss peak_det_r8
XRCB4 rcb3 td vss peak_det_r8

* release tails, 1.25 uA each
* The pairs above are W=8 rather than W=4, which lowers their VGS by about 20 mV and keeps these
* tails 50 mV clear of VDSAT at slow_cold.
XMC3A ta ib vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC3B tb ib vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC3C tc ib vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC3D td ib vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pr sourced and pq sunk at rel
* The threshold is the replica side's own current rather than a copy of ib, so tails squeezed
* at slow_cold move both sides together and the crossing stays at balance.
XMC4 pr pr vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC5 rel pr vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC10 pq pq vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC11 nq pq vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC12 nq nq vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC6 rel nq vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* threshold, about 0.35 uA, so the release starts near 20 mV of hold excess
XMC13 rel ib vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* release sinks, about a fourteenth of the excess, scaled down with the holds
XMC7 rel rel vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC8 h1 rel vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC9 h2 rel vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends peak_det
