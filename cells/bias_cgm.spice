* constant-gm bias
.subckt bias_cgm ib_a ib_b ib_lo ib_det ib_amp ib_servo bias_ok vdd vss

* core diode, gm/ID 4.5 keeps the core in strong inversion for a current rising near 4000 ppm/K
* L is 1.3 times the table value to make up for the body effect on M2
XM1 m1d ng vss vss sky130_fd_pr__nfet_01v8 W=1 L=5.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* diode cascode, the same density as M2C so M1 and M2 sit at about the same VDS
* W=32 puts it deep in weak inversion, so its VGS sits about 40 mV below M1's and M1 keeps
* VDSAT + 50 mV at slow_cold, where W=8 left 42 mV.
XM1C ng ng m1d vss sky130_fd_pr__nfet_01v8_lvt W=32 L=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
* eight diode fingers at twice the current
XM2 m2d ng nr vss sky130_fd_pr__nfet_01v8 W=8 L=5.2 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
* cascode on ng holds the VDS of M2 while vdd moves, which left alone gave a third of the 4.3%
XM2C pg ng m2d vss sky130_fd_pr__nfet_01v8_lvt W=64 L=2 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22

* R_B, four shared units in series
XR1 nr r1 vss sky130_fd_pr__res_high_po W=1.41 L=22
XR2 r1 r2 vss sky130_fd_pr__res_high_po W=1.41 L=22
XR3 r2 r3 vss sky130_fd_pr__res_high_po W=1.41 L=22
XR4 r3 vss vss sky130_fd_pr__res_high_po W=1.41 L=22

* pMOS mirror, one unit is four 4 um fingers at 5 uA, each with an L=1 cascode
XM3 a3 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=4 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XM3C pg vcp a3 vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XM4 a4 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XM4C ng vcp a4 vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* cascode gate, a long diode on a half copy of M1, sets about 0.4 V across the mirror devices
XMCN vcp ng vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=5.2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCP vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* outputs, ib_a is a 1:1 copy of the reference branch
XMA aa pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=4 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XMAC ib_a vcp aa vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XMB ab pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=4 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XMBC ib_b vcp ab vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XMLO alo pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMLOC ib_lo vcp alo vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMDET adet pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMDETC ib_det vcp adet vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMAMP aamp pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMAMPC ib_amp vcp aamp vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* q_servo takes a quarter finger, about 0.3 uA
XMSRV asrv pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSRVC ib_servo vcp asrv vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* level sense, a copy of the reference branch against a weak sink
XMS sense pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=4 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
* The sink's current goes as mobility times (vdd - VT) squared and the reference's as one over
* mobility times R squared, so the two close in cold at high supply with high R. At ff with high
* R, -20 C and 1.98 V the sink draws about 0.4 of XMS, and at ss with low R, 85 C and 1.62 V
* about 0.05, where the start-up still lets go near 5 percent of the final current.
* three devices in series, because the model bins stop at L = 20 and W = 0.42 misbehaves at ss and 85 C
XMK sense vdd sink vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMK2 sink vdd sink2 vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMK3 sink2 vdd vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=10 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* start-up, on while sense is low
XMST ng sense vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias_ok buffer
XMI1N okb sense vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1P okb sense vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI2N bias_ok okb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2P bias_ok okb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends
