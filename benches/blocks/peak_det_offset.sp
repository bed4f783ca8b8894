peak_det with a DC offset on the Q input

* supply, mid-rail and reference
Vdd vdd 0 {vdd}
Vmid vmid_src 0 {vdd/2}
Rmid vmid_src vmid 100
Bref ref_src 0 V = v(vmid) + 0.05
Rref ref_src vref_amp 1k

* 50 mV sines about vmid, vmid - 40 mV and vmid + 40 mV
B0 s0 0 V = v(vmid) + 0.05*sin(2*pi*1e6*time)
Bm sm 0 V = v(vmid) - 0.04 + 0.05*sin(2*pi*1e6*time)
Bp sp 0 V = v(vmid) + 0.04 + 0.05*sin(2*pi*1e6*time)
R0 s0 in0 1k
Rm sm inm 1k
Rp sp inp 1k

* one detector for each input, each on its own bias current
X0 in0 vref_amp vmid vdet0 vrep0 ib0 vdd 0 peak_det
Xm inm vref_amp vmid vdetm vrepm ibm vdd 0 peak_det
Xp inp vref_amp vmid vdetp vrepp ibp vdd 0 peak_det
I0 vdd ib0 5u
Im vdd ibm 5u
Ip vdd ibp 5u

* agc_amp input load
Cl0 vdet0 0 20f
Clm vdetm 0 20f
Clp vdetp 0 20f

.control
set num_threads=1
save v(vdet0) v(vrep0) v(vdetm) v(vrepm) v(vdetp) v(vrepp) v(xm.dq1) v(xm.dq2) v(xp.dq1) v(xp.dq2)
tran 20n 30u
let dv0 = v(vdet0) - v(vrep0)
let dvm = v(vdetm) - v(vrepm)
let dvp = v(vdetp) - v(vrepp)

* settled levels and the pre-gain swing with the offset
meas tran m0 avg dv0 from=26u to=30u
meas tran mm avg dvm from=26u to=30u
meas tran mp avg dvp from=26u to=30u
meas tran top_p max v(xp.dq2) from=26u to=30u
meas tran top_m max v(xm.dq1) from=26u to=30u

if top_m > 0
  let dv0_mv = 1e3*m0
  let shift_m40_mv = 1e3*(mm - m0)
  let shift_p40_mv = 1e3*(mp - m0)
  let pregain_top_v = max(top_p, top_m)
  echo "dv0_mv = $&dv0_mv"
  echo "shift_m40_mv = $&shift_m40_mv"
  echo "shift_p40_mv = $&shift_p40_mv"
  echo "pregain_top_v = $&pregain_top_v"
end
.endc
.end
