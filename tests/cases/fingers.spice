* pair, extracted finger by finger
.subckt pair d1 d2 g1 g2 s vss
X0 d1 g1 s vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=2
X1 s g1 d1 vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=2
X2 d2 g2 s vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=2
X3 d2 g2 s vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=1
X5 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2
X4 d1 s vss sky130_fd_pr__res_high_po_1p41 l=22
C0 d1 d2 1.5e-16
C1 g1 vss 2e-16
.ends
