* AGC integrator

* eight resistor units in series
.subckt agc_r8 a b vss
XR1 a n1 vss sky130_fd_pr__res_high_po W=1.41 L=22
XR2 n1 n2 vss sky130_fd_pr__res_high_po W=1.41 L=22
XR3 n2 n3 vss sky130_fd_pr__res_high_po W=1.41 L=22
XR4 n3 n4 vss sky130_fd_pr__res_high_po W=1.41 L=22
XR5 n4 n5 vss sky130_fd_pr__res_high_po W=1.41 L=22
XR6 n5 n6 vss sky130_fd_pr__res_high_po W=1.41 L=22
XR7 n6 n7 vss sky130_fd_pr__res_high_po W=1.41 L=22
XR8 n7 b vss sky130_fd_pr__res_high_po W=1.41 L=22
.ends agc_r8

* bias diode
.subckt agc_r6 a b vss
XR1 a n1 vss sky130_fd_pr__res_high_po W=1.41 L=22
XR2 n1 n2 vss sky130_fd_pr__res_high_po W=1.41 L=22
XR3 n2 n3 vss sky130_fd_pr__res_high_po W=1.41 L=22
XR4 n3 n4 vss sky130_fd_pr__res_high_po W=1.41 L=22
XR5 n4 n5 vss sky130_fd_pr__res_high_po W=1.41 L=22
XR6 n5 b vss sky130_fd_pr__res_high_po W=1.41 L=22
.ends agc_r6

.subckt agc_bias ib vdd vss
XMB0 ib ib vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
.ends agc_bias

.subckt agc_opamp inp inm out nb vdd vss

* input pair and mirror
XM1 d1 inm tail vss sky130_fd_pr__nfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 o1 inp tail vss sky130_fd_pr__nfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3 tail nb vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5 o1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output stage
XM6 out o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* output sink at 10 uA
* The sink must exceed the proportional and fast-path currents that node m can push through Rz
* together (about 4.7 uA), otherwise vctl latches high after a large overshoot.
XM7 out nb vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* Miller compensation
XRC1 o1 rc1 vss sky130_fd_pr__res_high_po W=1.41 L=22
XRC2 rc1 cc vss sky130_fd_pr__res_high_po W=1.41 L=22
XCC out cc sky130_fd_pr__cap_mim_m3_1 W=21.2 L=21.2
.ends agc_opamp

.subckt agc_error inp inn s m nb vdd vss

* degenerated pair with split tails
XME1 ea inp ta vss sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XME2 eb inn tb vss sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XME3 ta nb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XME4 tb nb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRD1 ta rd vss agc_r8
XRD2 rd tb vss agc_r8

* output mirrors
XME5 ea ea vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XME6 eb eb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* proportional copy at the pair current, Kp near 0.7
* The envelope crosses over near P*kd*Kp, so a larger copy puts the crossover above the detector's
* own pole at slow_cold and the loop rings.
XME7 m ea vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XME8 nm eb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XME9 nm nm vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XME10 m nm vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* integral pair, its own mirror into s
* The pair runs in weak inversion, so its offset at vdet stays near one VT mismatch and Ki
* (about 0.5 uS) comes from the tail current alone. Ki/Kp sets the slow closed-loop pole that
* governs the settling after a start-up overshoot.
XMI1 ia inp ti vss sky130_fd_pr__nfet_01v8 W=8 L=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMI2 s inn ti vss sky130_fd_pr__nfet_01v8 W=8 L=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* mirror at 64 um2, because the low-Vt pMOS mismatch reaches vdet almost one for one
XMI3 ia ia vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMI4 s ia vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* integral tail, about 33 nA from three long devices in series
XMI5 ti nb t1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI6 t1 nb t2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI7 t2 nb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* fast path, an undegenerated pair whose share beyond 0.75 of its tail drives s and, four times harder, m
* The pair and its p mirrors are large, because a mirror error of 8 percent moved the dead zone to
* within 20 mV of balance in one mismatch sample and the envelope limit-cycled at 160 kHz.
* It stays off near balance, so the small-signal loop is unchanged, and after a start-up overshoot
* it moves vctl by tens of mV/us, where the integral pair alone manages a few.
XMF1 fa inp ft vss sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMF2 fb inn ft vss sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* tail, 2 uA
XMF3 ft nb vss vss sky130_fd_pr__nfet_01v8 W=1.6 L=4 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMF4 fa fa vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMF5 fb fb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* amplitude high, rectified excess of the inp side sourced into s
XMF6 fp fa vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* threshold, 1.5 uA
XMF7 fp nb vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=4 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMF8 fp fp vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF9 fq fp vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* fq reset
* A small pull-up turns the idle mirror off within microseconds after an overshoot, because the
* diode alone decays for tens of microseconds. XMF10 to XMF11B are regular-Vt devices, because
* the low-Vt ones leak 4 nA into s at fast_hot.
XMF16 fq ea vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.45 L=4 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XMF10 fq fq vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMF11 s fq vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF11B m fq vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* amplitude low, rectified excess of the inn side sunk from s
XMF12 fn fb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* threshold, 1.5 uA
XMF13 fn nb vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=4 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMF14 fn fn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF15 s fn vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF15B m fn vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
.ends agc_error

* summing-node reference, a replica of the integral mirror diode at its current density
* The op-amp holds s here rather than at vrep, so a step of vref_amp reaches vctl only through the
* error and integral pairs, and both mirror devices see the same VDS.
.subckt agc_ref sref nb vdd vss
XMR1 sref sref vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=16 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMR2 sref nb r1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR3 r1 nb r2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR4 r2 nb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends agc_ref

.subckt agc_pi out s m vss

* Rz, 14 units
XRZ1 out rz vss agc_r8
XRZ2 rz m vss agc_r6

* Ci, 14 units
XCI1 m s sky130_fd_pr__cap_mim_m3_1 W=21.2 L=21.2
XCI2 m s sky130_fd_pr__cap_mim_m3_1 W=21.2 L=21.2
XCI3 m s sky130_fd_pr__cap_mim_m3_1 W=21.2 L=21.2
XCI4 m s sky130_fd_pr__cap_mim_m3_1 W=21.2 L=21.2
XCI5 m s sky130_fd_pr__cap_mim_m3_1 W=21.2 L=21.2
XCI6 m s sky130_fd_pr__cap_mim_m3_1 W=21.2 L=21.2
XCI7 m s sky130_fd_pr__cap_mim_m3_1 W=21.2 L=21.2
XCI8 m s sky130_fd_pr__cap_mim_m3_1 W=21.2 L=21.2
XCI9 m s sky130_fd_pr__cap_mim_m3_1 W=21.2 L=21.2
XCI10 m s sky130_fd_pr__cap_mim_m3_1 W=21.2 L=21.2
XCI11 m s sky130_fd_pr__cap_mim_m3_1 W=21.2 L=21.2
XCI12 m s sky130_fd_pr__cap_mim_m3_1 W=21.2 L=21.2
XCI13 m s sky130_fd_pr__cap_mim_m3_1 W=21.2 L=21.2
XCI14 m s sky130_fd_pr__cap_mim_m3_1 W=21.2 L=21.2

* ripple capacitor, 1 unit
XCR1 out s sky130_fd_pr__cap_mim_m3_1 W=21.2 L=21.2
.ends agc_pi

* integrator reset until shortly after bias_ok
* A transmission gate shorts Ci while the bias starts, so a charge left on it from before power-up
* cannot hold vctl at its ceiling once vtoi is enabled. bias_ok rises before the end of the supply
* ramp and glitches during it, too early to empty Ci, so the gate is held for a further 1.6 us
* (tt, 3.1 us at slow_cold) while one Ci unit discharges through a 0.5 uA copy of nb.
.subckt agc_reset m s bias_ok nb vdd vss

* hold timer, idle at zero current once it has run
XMTP hold_n bias_ok vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTN hold_n bias_ok tn vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* a tenth of agc_bias, about 0.5 uA
XMTS tn nb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCT hold_n vss sky130_fd_pr__cap_mim_m3_1 W=21.2 L=21.2

* buffers, L 0.5 on the first to limit its current on the slow edge
XI1N hold_b hold_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1P hold_b hold_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI2N hold hold_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2P hold hold_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* switch across Ci
* Regular-Vt devices at L 1 leak far less than the integral pair's 33 nA at fast_hot, where the
* integral slew of agc_amp_step does not move. W 1 and 2 discharge the 12.6 pF of Ci with a time
* constant near 0.4 us (tt), which leaves it within 20 mV of empty when the hold ends.
XMN m hold s vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP m hold_b s vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends agc_reset

.subckt agc_amp inp inn vctl bias_ok ib vdd vss
Xbias ib vdd vss agc_bias
Xerror inp inn s m ib vdd vss agc_error
Xref sref ib vdd vss agc_ref
Xopamp sref s vctl ib vdd vss agc_opamp
Xpi vctl s m vss agc_pi
Xreset m s bias_ok ib vdd vss agc_reset
.ends agc_amp
