* control voltage to gmC bias current
.subckt vtoi vctl bias_ok ib_lo ib_c vdd vss

* reference diode, five 1 uA units
XN0 ib_lo ib_lo vss vss sky130_fd_pr__nfet_01v8_lvt W=5 L=4 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74

* floor current, six units into the output diode
XNF sum ib_lo vss vss sky130_fd_pr__nfet_01v8_lvt W=6 L=4 nf=6 ad=0.87 as=1.16 pd=7.74 ps=10.32

* split tails, eleven units each
XNT1 tail1 gate_tail vss vss sky130_fd_pr__nfet_01v8_lvt W=11 L=4 nf=11 ad=1.74 as=1.74 pd=15.48 ps=15.48
XNT2 tail2 gate_tail vss vss sky130_fd_pr__nfet_01v8_lvt W=11 L=4 nf=11 ad=1.74 as=1.74 pd=15.48 ps=15.48

* tail gate follows the reference only while bias_ok is high
XNPASS ib_lo bias_ok gate_tail vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNOFF gate_tail ok_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINVN ok_b bias_ok vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINVP ok_b bias_ok vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* internal reference, two units into a strong-inversion diode
XNR ref_p ib_lo vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=4 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XPR ref_p ref_p vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPV vref ref_p vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* regular-Vt diode sits one threshold above the low-Vt pair, which keeps the tails out of triode
XNV vref vref vss vss sky130_fd_pr__nfet_01v8 W=1.07 L=4 nf=1 ad=0.3103 as=0.3103 pd=2.72 ps=2.72

* steering pair, vctl side dumps to vdd
XNA vdd vctl tail1 vss sky130_fd_pr__nfet_01v8_lvt W=5.4 L=1 nf=2 ad=0.783 as=1.566 pd=5.98 ps=11.96
XNB sum vref tail2 vss sky130_fd_pr__nfet_01v8_lvt W=5.4 L=1 nf=2 ad=0.783 as=1.566 pd=5.98 ps=11.96

* degeneration between the tails
XRD1 tail1 deg1 vss sky130_fd_pr__res_high_po W=1.41 L=22
XRD2 deg1 tail2 vss sky130_fd_pr__res_high_po W=1.41 L=22

* output mirror
XPD sum sum vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XPO ib_c sum vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

.ends
