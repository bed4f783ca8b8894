agc_amp loop gain in its PI network at the locked common mode

* supply, mid-rail and reference
Vdd vdd 0 {vdd}
Vmid vmid 0 {vdd/2}
Vref vref_amp 0 {vdd/2 + 0.05}

* Bias from bias_cgm, and vrep from peak_det's own replica, so the inputs sit at the common mode
* that the locked circuit reaches at this corner. Q is held at vmid and vdet is not used, because
* the error inputs are tied to vrep to balance them.
Xbias ib_a ib_b ib_lo ib_det ib_amp ib_servo bias_ok vdd 0 bias_cgm
XMS ib_servo ib_servo 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA ib_a ib_a 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB ib_b ib_b 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdet vmid vref_amp vmid vdet vrep ib_det vdd 0 peak_det

* op-amp, error stage with balanced inputs, summing-node reference, PI network, reset switch off
Xamp_bias ib_amp vdd 0 agc_bias
Xerror vrep vrep s m ib_amp vdd 0 agc_error
Xref sref ib_amp vdd 0 agc_ref
Xopamp sref s out ib_amp vdd 0 agc_opamp
Xpi vctl s m 0 agc_pi
Xreset m s bias_ok ib_amp vdd 0 agc_reset

* whole cell beside the broken loop, so its subcircuits are netlisted
Xfull vrep vrep vctl_full bias_ok ib_full vdd 0 agc_amp
Iib_full vdd ib_full 5u
XCfull vctl_full 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5

* vtoi as the load, enabled, on the bias's own reference current
Xvtoi vctl bias_ok ib_lo ib_c vdd 0 vtoi
Xgmc_diode ib_c ib_c 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* loop break at the op-amp output
Vinj vctl out dc 0 ac 1

* Hold vctl at its locked value for the operating point only. The inductor opens the servo above a
* few hertz because Ci leaves the summing node without DC feedback. The locked vctl is 0.949 to
* 0.964 V over the three corners, so the bench holds 0.96 V.
Eservo fb 0 vol = 'v(sref) + 100*(v(vctl) - 0.96)'
Lservo fb s 1T
* Start s near sref. With the reset switch across Ci, gmin stepping at tt otherwise ends at a false
* point with s far above the supply.
.nodeset v(s)={vdd - 0.48}

.control
set num_threads=1
save v(out) v(vctl) v(s) v(vrep) v(sref) v(vdd)
save @m.xopamp.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xopamp.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xerror.xme2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xerror.xme2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xerror.xmi2.msky130_fd_pr__nfet_01v8[vds] @m.xerror.xmi2.msky130_fd_pr__nfet_01v8[vdsat]
op
print v(vctl) v(s) v(vrep) v(sref)

* input pair headroom at the locked common mode
let vrep_below_vdd_v = v(vdd) - v(vrep)
let opamp_pair_margin_mv = 1e3*(@m.xopamp.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xopamp.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let error_pair_margin_mv = 1e3*(@m.xerror.xme2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xerror.xme2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let integral_pair_margin_mv = 1e3*(@m.xerror.xmi2.msky130_fd_pr__nfet_01v8[vds] - @m.xerror.xmi2.msky130_fd_pr__nfet_01v8[vdsat])
echo "vrep_below_vdd_v = $&vrep_below_vdd_v"
echo "opamp_pair_margin_mv = $&opamp_pair_margin_mv"
echo "error_pair_margin_mv = $&error_pair_margin_mv"
echo "integral_pair_margin_mv = $&integral_pair_margin_mv"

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
