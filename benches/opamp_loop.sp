agc_amp loop gain in its PI network

* supply, bias and reference
Vdd vdd 0 {vdd}
Iib vdd ib 5u
Vref ref_src 0 {vdd - 0.41}
Rref ref_src vrep 1k

* op-amp, error stage with balanced inputs, PI network
Xbias ib vdd 0 agc_bias
Xerror vrep vrep s m ib vdd 0 agc_error
Xopamp vrep s out ib vdd 0 agc_opamp
Xpi vctl s m 0 agc_pi

* whole cell beside the broken loop, so its subcircuits are netlisted
Xfull vrep vrep vctl_full ib_full vdd 0 agc_amp
Iib_full vdd ib_full 5u
XCfull vctl_full 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5

* vtoi as the load, enabled, on its own reference current
Xvtoi vctl vdd ib_lo ib_c vdd 0 vtoi
Iib_lo vdd ib_lo 5u
Xgmc_diode ib_c ib_c 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* loop break at the op-amp output
Vinj vctl out dc 0 ac 1

* Hold vctl at mid-rail for the operating point only. The inductor opens the
* servo above a few hertz because Ci leaves the summing node without DC feedback.
Eservo fb 0 vol = 'v(vrep) + 100*(v(vctl) - v(vdd)/2)'
Lservo fb s 1T

.control
set num_threads=1
save v(out) v(vctl) v(s) v(vrep)
op
print v(vctl) v(s) v(vrep)
ac dec 40 10 100meg
let gain = -v(out)/v(vctl)
let gain_db = db(gain)
let phase_deg = 180/pi*cph(gain)
meas ac ugf_hz when gain_db=0 fall=1
meas ac phase_ugf find phase_deg at=ugf_hz
meas ac dc_gain_db find gain_db at=100
if ugf_hz > 0
  let pm_deg = 180 + phase_ugf
  let ugf_khz = ugf_hz/1e3
  echo "pm_deg = $&pm_deg"
  echo "ugf_khz = $&ugf_khz"
  echo "dc_gain_db = $&dc_gain_db"
end
.endc
.end
