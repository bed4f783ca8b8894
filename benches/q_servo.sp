q_servo settling and residual after a 48 mV offset step on out_q

* supplies, and ib as bias_cgm's quarter finger gives it
Vdd vdd 0 {vdd}
Vmid vmidsrc 0 {vdd/2}
Rmid vmidsrc vmid 100
Iib vdd ib 0.3125u

* plant, the servo current into w returns on out_q through about 1/gmC
* The offset step and a 50 mV peak tone at 1 MHz are added in series, as the core would.
Rplant out vmid 16k
Eplant xq vmid out vmid 1
Vtone xt xq dc 0 sin(0 0.05 1meg)
Vos in xt dc 0 pwl(0 0 5u 0 5.1u 0.048)
X1 in vmid out ib vdd 0 q_servo

.control
set num_threads=1
save v(in) v(vmid) v(out)
tran 10n 400u 0 10n

* put the run on a uniform time base, so that a cycle is a fixed number of points
linearize v(in) v(vmid) v(out)
let error = v(in) - v(vmid)
let correction = (v(out) - v(vmid))/16k
let per_cycle = floor(1e-6/(time[1] - time[0]) + 0.5)

* average the residual and the held correction over the last 20 cycles, and the error after the step
let final_mean = mean(error[380*per_cycle,400*per_cycle - 1])
let correction_mean = mean(correction[380*per_cycle,400*per_cycle - 1])
let step_mean = mean(error[5*per_cycle,6*per_cycle - 1])

* find the last cycle whose mean lies outside 10% of the step about the settled mean
let band = 0.1*0.048
let cycle = 5
let last_out = -1
while cycle < 380
  let first = cycle*per_cycle
  let last = first + per_cycle - 1
  let cycle_mean = mean(error[first,last])
  if abs(cycle_mean - final_mean) >= band
    let last_out = cycle + 1
  end
  let cycle = cycle + 1
end

* print nothing unless the step arrived and the output settled before the averaging window
if last_out > 5 & last_out < 380 & step_mean > 0.02
  let settle_us = last_out - 5
  let residual_mv = final_mean*1e3
  let correction_ua = correction_mean*1e6
  echo "settle_us = $&settle_us"
  echo "residual_mv = $&residual_mv"
  echo "correction_ua = $&correction_ua"
end
.endc
.end
