vtoi transfer from vctl to ib_c

Vdd vdd 0 {vdd}
* vctl as a share of the supply, so one sweep spans 0 to vdd at every corner
Vshare share 0 0.5
Ectl vctl 0 share 0 {vdd}
Vok bias_ok 0 {vdd}

* ib_lo from a bench source with a pMOS-like output resistance
Iref vdd ib_lo 5u
Rref vdd ib_lo 10meg

Xvtoi vctl bias_ok ib_lo ib_c vdd 0 vtoi

* gmC bias diode, read through a 0 V source
Vsense ib_c load 0
XLOAD load load 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save i(vsense) i(vdd) v(vdd)

* bias_ok high, sweep vctl
dc vshare 0 1 0.0025
let iout = i(vsense)
let slope = -deriv(iout) / v(vdd)[0]
let i_low = -1
let i_high = -1
let v_mid = -1
let i_low = iout[0]
let i_high = iout[length(iout) - 1]
meas dc v_mid when iout=10u
meas dc slope_mid find slope when iout=10u
meas dc idd_mid find i(vdd) when iout=10u
if i_low > 0 and i_high > 0 and v_mid > 0
  let i_min_ua = 1e6 * i_high
  let i_max_ua = 1e6 * i_low
  let vctl_mid_v = v_mid * v(vdd)[0]
  let slope_ua_per_v = 1e6 * slope_mid
  let idd_ua = -1e6 * idd_mid
  echo "i_min_ua = $&i_min_ua"
  echo "i_max_ua = $&i_max_ua"
  echo "vctl_mid_v = $&vctl_mid_v"
  echo "slope_ua_per_v = $&slope_ua_per_v"
  echo "idd_ua = $&idd_ua"
end

* bias_ok low, vctl at ground where the window would be at its top
alter vok dc=0
alter vshare dc=0
op
let i_hold = i(vsense)
let i_hold_ua = 1e6 * i_hold
echo "i_hold_ua = $&i_hold_ua"
.endc
.end
