bias_cgm start-up from a supply ramp

* supply ramp through 1 ohm
Vsupply vramp 0 pwl(0 0 1u {vdd})
Rsupply vramp vdd 1

Xbias ib_a ib_b ib_lo ib_det ib_amp ib_servo bias_ok vdd 0 bias_cgm

* receiving diodes, ib_a read through a 0 V source
Vsense ib_a load_a 0
XLA load_a load_a 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLB ib_b ib_b 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLLO ib_lo ib_lo 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLDET ib_det ib_det 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLAMP ib_amp ib_amp 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLSRV ib_servo ib_servo 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cok bias_ok 0 20f

* start-up device's current, read on a copy of XMST biased from the cell's own sense and ng nets,
* because the extracted cell renumbers its devices
Egate st_gate 0 xbias.sense 0 1
Edrain st_drain 0 xbias.ng 0 1
Vst st_drain st_node 0
XST st_node st_gate vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
set num_threads=1
save i(vsense) v(bias_ok) i(vst)
tran 10n 40u 0 20n uic

* final current, printed even when the reference never left zero
let i_final = -1
let t_low = -1
let t_high = 0
meas tran i_final find i(vsense) at=40u
let iref_ua = 1e6 * i_final
echo "iref_ua = $&iref_ua"

* settled start-up current as a share of the reference, averaged because the copy's drain and gate
* follow the cell's nets through sources and carry their step-to-step charging current
meas tran i_startup avg i(vst) from=30u to=40u
if i_final > 1e-7
  let startup_ppm = 1e6 * abs(i_startup) / i_final
  echo "startup_ppm = $&startup_ppm"
end

* settling band, measured only above 100 nA because a dead reference has no edge to find
if i_final > 1e-7
  let band_low = 0.9 * i_final
  let band_high = 1.1 * i_final
  meas tran t_low when i(vsense)=$&band_low cross=last
  meas tran i_peak max i(vsense)
  if i_peak > band_high
    meas tran t_high when i(vsense)=$&band_high cross=last
  end
  let t_start_us = 1e6 * t_low
  if t_high > t_low
    let t_start_us = 1e6 * t_high
  end
  if t_low > 0
    echo "t_start_us = $&t_start_us"
  end
end
.endc
.end
