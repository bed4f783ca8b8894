* Q offset servo
.subckt q_servo in vmid out ib vdd vss

* bias diode, one 1 um finger at ib
XMB ib ib vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* integrator tail, one finger at four times L for about ib/4
XMT t1 ib vss vss sky130_fd_pr__nfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sense pair in weak inversion, regular VT for its lower VT mismatch
XM1 d1c in t1 vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 d2c vmid t1 vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascodes on vmid, low VT and wide so the pair keeps about 0.15 V of VDS
* Without them the pair's VDS mismatch set about -2.3 mV of systematic offset. W=16 puts the
* cascode deeper in weak inversion, which keeps M1 50 mV clear of VDSAT at slow_cold with Q at
* its positive peak, where the sense pair's source rises and W=4 left 48 mV.
XM1C d1 vmid d1c vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XM2C vint vmid d2c vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* p mirror in strong inversion, so its offset is divided by the pair's higher gm/ID
XM3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 vint d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* integrator capacitor, bottom plate on vmid because the output pair reads vint against vmid
XC1 vint vmid sky130_fd_pr__cap_mim_m3_1 W=21.2 L=21.2
XC2 vint vmid sky130_fd_pr__cap_mim_m3_1 W=21.2 L=21.2
XC3 vint vmid sky130_fd_pr__cap_mim_m3_1 W=21.2 L=21.2
XC4 vint vmid sky130_fd_pr__cap_mim_m3_1 W=21.2 L=21.2

* ripple filter near 130 kHz, so the 1 MHz tone left on vint does not reach w
XRF1 vint f1 vss sky130_fd_pr__res_high_po W=0.35 L=50
XRF2 f1 f2 vss sky130_fd_pr__res_high_po W=0.35 L=50
XRF3 f2 f3 vss sky130_fd_pr__res_high_po W=0.35 L=50
XRF4 f3 f4 vss sky130_fd_pr__res_high_po W=0.35 L=50
XRF5 f4 f5 vss sky130_fd_pr__res_high_po W=0.35 L=50
XRF6 f5 f6 vss sky130_fd_pr__res_high_po W=0.35 L=50
XRF7 f6 f7 vss sky130_fd_pr__res_high_po W=0.35 L=50
XRF8 f7 f8 vss sky130_fd_pr__res_high_po W=0.35 L=50
XRF9 f8 f9 vss sky130_fd_pr__res_high_po W=0.35 L=50
XRF10 f9 vf vss sky130_fd_pr__res_high_po W=0.35 L=50
XCF1 vf vmid sky130_fd_pr__cap_mim_m3_1 W=21.2 L=21.2
XCF2 vf vmid sky130_fd_pr__cap_mim_m3_1 W=21.2 L=21.2
XCF3 vf vmid sky130_fd_pr__cap_mim_m3_1 W=21.2 L=21.2

* output split tails, seven fingers each, so the output saturates at the sum of both
XMT2 s1 ib vss vss sky130_fd_pr__nfet_01v8 W=7 L=4 nf=7 ad=1.16 as=1.16 pd=10.32 ps=10.32
XMT3 s2 ib vss vss sky130_fd_pr__nfet_01v8 W=7 L=4 nf=7 ad=1.16 as=1.16 pd=10.32 ps=10.32

* output pair, the filtered vint sinks from out
XM5 out vf s1 vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 d6 vmid s2 vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* degeneration, nine narrow units set the full-scale input near 0.3 V
XR1 s1 r1 vss sky130_fd_pr__res_high_po W=0.69 L=22
XR2 r1 r2 vss sky130_fd_pr__res_high_po W=0.69 L=22
XR3 r2 r3 vss sky130_fd_pr__res_high_po W=0.69 L=22
XR4 r3 r4 vss sky130_fd_pr__res_high_po W=0.69 L=22
XR5 r4 r5 vss sky130_fd_pr__res_high_po W=0.69 L=22
XR6 r5 r6 vss sky130_fd_pr__res_high_po W=0.69 L=22
XR7 r6 r7 vss sky130_fd_pr__res_high_po W=0.69 L=22
XR8 r7 r8 vss sky130_fd_pr__res_high_po W=0.69 L=22
XR9 r8 s2 vss sky130_fd_pr__res_high_po W=0.69 L=22

* output mirror, W=4 keeps the full-scale copy saturated and the load on w near 5 fF
XM7 d6 d6 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM8 out d6 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends q_servo
