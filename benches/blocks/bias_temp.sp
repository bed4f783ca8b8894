bias_cgm reference current over temperature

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

.control
set num_threads=1
save i(vsense) i(vsupply)

* settle from the ramp at each temperature
option temp=-20
tran 10n 10u 0 20n uic
let i_cold = -1
meas tran i_cold find i(vsense) at=10u
set cold = $&i_cold
option temp=27
tran 10n 10u 0 20n uic
let i_room = -1
let idd_room = 0
meas tran i_room find i(vsense) at=10u
meas tran idd_room find i(vsupply) at=10u
set room = $&i_room
set room_supply = $&idd_room
option temp=85
tran 10n 10u 0 20n uic
let i_hot = -1
meas tran i_hot find i(vsense) at=10u
set hot = $&i_hot

* print currents and the mean coefficient
let i_cold = $cold
let i_room = $room
let i_hot = $hot
let idd_room = $room_supply
if i_cold > 0 and i_room > 0 and i_hot > 0
  let iref_cold_ua = 1e6 * i_cold
  let iref_room_ua = 1e6 * i_room
  let iref_hot_ua = 1e6 * i_hot
  let tc_ppm_per_k = 1e6 * (i_hot - i_cold) / (i_room * 105)
  let idd_ua = -1e6 * idd_room
  echo "iref_cold_ua = $&iref_cold_ua"
  echo "iref_room_ua = $&iref_room_ua"
  echo "iref_hot_ua = $&iref_hot_ua"
  echo "tc_ppm_per_k = $&tc_ppm_per_k"
  echo "idd_ua = $&idd_ua"
end
.endc
.end
