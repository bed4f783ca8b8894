vtoi window against its reference current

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
save i(vsense) i(vref)

* sweep vctl over the whole supply with bias_ok high
dc vshare 0 1 0.005
let iout = i(vsense)
let i_low = iout[0]
let i_high = iout[length(iout) - 1]

* window ends in units of ib_lo, printed only where both ends conduct
if i_low > 1e-7 and i_high > 1e-7
  let window_floor = i_high / 5u
  let window_ceiling = i_low / 5u
  echo "window_floor = $&window_floor"
  echo "window_ceiling = $&window_ceiling"
end
.endc
.end
