* Switched MIM capacitor array

.subckt cap_array top fsel2 fsel1 fsel0 vmid vdd vss

* fixed units
* The unit is 20 um rather than the 21.2 um of a 10 pF array at code 3, because the drawn array adds
* about 0.95 pF of fringe and wiring on each top node, nearly one unit, and slow_cold has no code below 0.
XCF0 top vmid sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XCF1 top vmid sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XCF2 top vmid sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XCF3 top vmid sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XCF4 top vmid sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XCF5 top vmid sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XCF6 top vmid sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XCF7 top vmid sky130_fd_pr__cap_mim_m3_1 W=20 L=20

* bit inverters
XMIP0 fselb0 fsel0 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN0 fselb0 fsel0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP1 fselb1 fsel1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN1 fselb1 fsel1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP2 fselb2 fsel2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN2 fselb2 fsel2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Each switched unit has its own pair of switches, so every unit sees the same R_on*C.
* The changeover switch ties an off unit's bottom plate to top, so the unit holds no charge
* and a code change does not step the node.

* bit 0, 1 unit
XCS0_0 top bot0_0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XMS0_0 bot0_0 fsel0 vmid vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMT0_0 bot0_0 fselb0 top vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 1, 2 units
XCS1_0 top bot1_0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XMS1_0 bot1_0 fsel1 vmid vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMT1_0 bot1_0 fselb1 top vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCS1_1 top bot1_1 sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XMS1_1 bot1_1 fsel1 vmid vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMT1_1 bot1_1 fselb1 top vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 2, 4 units
XCS2_0 top bot2_0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XMS2_0 bot2_0 fsel2 vmid vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMT2_0 bot2_0 fselb2 top vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCS2_1 top bot2_1 sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XMS2_1 bot2_1 fsel2 vmid vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMT2_1 bot2_1 fselb2 top vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCS2_2 top bot2_2 sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XMS2_2 bot2_2 fsel2 vmid vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMT2_2 bot2_2 fselb2 top vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCS2_3 top bot2_3 sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XMS2_3 bot2_3 fsel2 vmid vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMT2_3 bot2_3 fselb2 top vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends cap_array
