peak_det follower headroom with Q offset by -10, 0 and +10 mV

* supply, mid-rail and reference
Vdd vdd 0 {vdd}
Vmid vmid_src 0 {vdd/2}
Rmid vmid_src vmid 100
Bref ref_src 0 V = v(vmid) + 0.05
Rref ref_src vref_amp 1k

* 50 mV sines about vmid - 10 mV, vmid and vmid + 10 mV
Bm sm 0 V = v(vmid) - 0.01 + 0.05*sin(2*pi*1e6*time)
B0 s0 0 V = v(vmid) + 0.05*sin(2*pi*1e6*time)
Bp sp 0 V = v(vmid) + 0.01 + 0.05*sin(2*pi*1e6*time)
Rm sm inm 1k
R0 s0 in0 1k
Rp sp inp 1k

* one detector for each input, each on its own bias current
Xm inm vref_amp vmid vdetm vrepm ibm vdd 0 peak_det
X0 in0 vref_amp vmid vdet0 vrep0 ib0 vdd 0 peak_det
Xp inp vref_amp vmid vdetp vrepp ibp vdd 0 peak_det

* the detectors' bias from bias_cgm, which sets the pre-gain drop at each corner
Xbias ib_a ib_b ibm ib0 ibp ib_servo bias_ok vdd 0 bias_cgm
XMS ib_servo ib_servo 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA ib_a ib_a 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB ib_b ib_b 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* agc_amp input load
Clm vdetm 0 20f
Cl0 vdet0 0 20f
Clp vdetp 0 20f

.control
set num_threads=1
save v(vdd) v(xm.s1) v(xm.s2) v(vrep0) v(xp.s1) v(xp.s2) v(x0.s1) v(x0.s2)
save @m.xm.xms1.msky130_fd_pr__pfet_01v8[vdsat] @m.xm.xms2.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xp.xms1.msky130_fd_pr__pfet_01v8[vdsat] @m.xp.xms2.msky130_fd_pr__pfet_01v8[vdsat]
save @m.x0.xms3.msky130_fd_pr__pfet_01v8[vdsat]
tran 20n 30u uic

* margin of each follower source over VDSAT, worst point of the last 4 us
let mm1 = v(vdd) - v(xm.s1) - abs(@m.xm.xms1.msky130_fd_pr__pfet_01v8[vdsat])
let mm2 = v(vdd) - v(xm.s2) - abs(@m.xm.xms2.msky130_fd_pr__pfet_01v8[vdsat])
let mp1 = v(vdd) - v(xp.s1) - abs(@m.xp.xms1.msky130_fd_pr__pfet_01v8[vdsat])
let mp2 = v(vdd) - v(xp.s2) - abs(@m.xp.xms2.msky130_fd_pr__pfet_01v8[vdsat])
let m03 = v(vdd) - v(vrep0) - abs(@m.x0.xms3.msky130_fd_pr__pfet_01v8[vdsat])
meas tran low_m1 min mm1 from=26u to=30u
meas tran low_m2 min mm2 from=26u to=30u
meas tran low_p1 min mp1 from=26u to=30u
meas tran low_p2 min mp2 from=26u to=30u
meas tran low_rep min m03 from=26u to=30u
meas tran s_top max v(xp.s2) from=26u to=30u
if s_top > 0
  let margin_mv = 1e3*min(min(low_m1, low_m2), min(low_p1, low_p2))
  let margin_rep_mv = 1e3*low_rep
  echo "margin_mv = $&margin_mv"
  echo "margin_rep_mv = $&margin_rep_mv"
end
.endc
.end
