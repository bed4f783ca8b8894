q_servo range, loop gain and settling against a 16 kohm plant

* supplies and bias
Vdd vdd 0 {vdd}
Vmid vmidsrc 0 {vdd/2}
Rmid vmidsrc vmid 100
Vbench vbench 0 {vdd}
Iib vbench ib 0.3125u
Iib2 vbench ib2 0.3125u

* plant, the servo current into w returns on out_q through about 1/gmC
* The bench adds the offset and a 50 mV peak tone at 1 MHz in series, as the core would.
Rplant out vmid 16k
Eplant xq vmid out vmid 1
Vtone xt xq dc 0 sin(0 0.05 1meg)
Vos xos xt dc 0 pwl(0 0 5u 0 5.1u 0.048)
Vinj in xos dc 0 ac 1
X1 in vmid out ib vdd 0 q_servo

* open-loop copy for the output range, output held at vmid
Vstep in2 vmid dc 0.02
Vout2 out2 vmid 0
X2 in2 vmid out2 ib2 vdd 0 q_servo

.control
set num_threads=1

* output range at either sign of input
op
let i_sink_ua = -i(vout2)*1e6
echo "i_sink_ua = $&i_sink_ua"
alter vstep dc = -0.02
op
let i_source_ua = i(vout2)*1e6
echo "i_source_ua = $&i_source_ua"
destroy all

* loop gain by voltage injection at the sense input
ac dec 40 10 10meg
let loop = -v(xos)/v(in)
let loop_mag = mag(loop)
let loop_ph = ph(loop)
meas ac crossover_hz when loop_mag=1 fall=1
meas ac loop_phase find loop_ph when loop_mag=1 fall=1
meas ac gain_1mhz find loop_mag at=1meg
let crossover_khz = crossover_hz/1e3
let pm_deg = 180 + loop_phase*180/pi
let gain_1mhz_db = 20*log10(gain_1mhz)
echo "crossover_khz = $&crossover_khz"
echo "pm_deg = $&pm_deg"
echo "gain_1mhz_db = $&gain_1mhz_db"
destroy all

* 48 mV offset step under the 1 MHz tone
tran 5n 160u 0 5n
let error = v(in) - v(vmid)
let correction = (v(out) - v(vmid))/16k
meas tran error_mean avg error from=140u to=160u
meas tran correction_mean avg correction from=140u to=160u
meas tran correction_max max correction from=158u to=160u
meas tran correction_min min correction from=158u to=160u
meas tran band_mean avg error from=5u to=160u
let residual_mv = error_mean*1e3
let correction_ua = correction_mean*1e6
let ripple_na = (correction_max - correction_min)/2*1e9
echo "residual_mv = $&residual_mv"
echo "correction_ua = $&correction_ua"
echo "ripple_na = $&ripple_na"

* settling to 10% of the step, averaged over each 1 us window
let t_settle = 0
let settled = 0
foreach edge 10 15 20 25 30 35 40 45 50 55 60 70 80 90 100 110 120 130 140
  if settled = 0
    let from_t = $edge*1e-6
    let to_t = from_t + 1e-6
    meas tran e_win avg error from=$&from_t to=$&to_t
    if abs(e_win) < 0.0048
      let t_settle = from_t
      let settled = 1
    end
  end
end
let settle_us = (t_settle - 5e-6)*1e6
if settled = 1
  echo "settle_10pct_us = $&settle_us"
end
.endc
.end
