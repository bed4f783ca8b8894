agc_amp response to an error step

* supply, bias and inputs
Vdd vdd 0 {vdd}
Iib vdd ib 5u
Vinn inn_src 0 {vdd - 0.41}
Rinn inn_src inn 1k
Binp inp_src 0 V = v(inn_src) + 0.02*(time > 2u) + 0.28*(time > 12u)
Rinp inp_src inp 1k

* amplifier with the vtoi input load, reset released
Xagc inp inn vctl vdd ib vdd 0 agc_amp
XCload vctl 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5

* Start the integrator at mid-rail with its summing node at the reference,
* because Ci leaves no DC path to settle it.
.ic v(vctl)={vdd/2} v(xagc.s)={vdd - 0.41} v(xagc.m)={vdd/2}

.control
set num_threads=1
save v(vctl) i(Vdd)
tran 5n 22u
meas tran v_before find v(vctl) at=1.9u
meas tran v_after find v(vctl) at=2.3u
meas tran v_a find v(vctl) at=5u
meas tran v_b find v(vctl) at=11u
meas tran v_c find v(vctl) at=14u
meas tran v_d find v(vctl) at=18u
meas tran idd avg i(Vdd) from=0.5u to=1.9u
if v_d > 0
  let prop_step_mv = 1e3*(v_after - v_before)
  let slew20_mv_us = 1e3*(v_b - v_a)/6
  let slew300_mv_us = 1e3*(v_d - v_c)/4
  let idd_ua = -1e6*idd
  echo "prop_step_mv = $&prop_step_mv"
  echo "slew20_mv_us = $&slew20_mv_us"
  echo "slew300_mv_us = $&slew300_mv_us"
  echo "idd_ua = $&idd_ua"
end
.endc
.end
