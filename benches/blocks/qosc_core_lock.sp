qosc_core small-signal lock point and frequency at codes 0, 3 and 7

* supply ramp and references
Vdd vdd 0 pwl(0 0 1u {vdd})
Emid vmidsrc 0 vdd 0 0.5
Rmid vmidsrc vmid 100

* frequency code through 1 kohm, code 3 by default
Ef2 f2src 0 vdd 0 0
Ef1 f1src 0 vdd 0 1
Ef0 f0src 0 vdd 0 1
Rf2 f2src fsel2 1k
Rf1 f1src fsel1 1k
Rf0 f0src fsel0 1k

* bias currents, ib_c below lock so the oscillation grows
Vbench vbench 0 {vdd}
Iiba vbench ib_a 10u
Iibb vbench ib_b 10u
Iibc vbench ib_c 9u

* kick x by about 1 mV once the bias has settled
Ikick 0 x pulse(0 0.5u 3u 10n 10n 0.2u 1)

* next-stage gate loads
Cx x 0 0.1p
Cw w 0 0.1p

X1 x w fsel2 fsel1 fsel0 ib_a ib_b ib_c vmid vdd 0 qosc_core

.control
set num_threads=1
save v(x) v(w) v(vmid)
let lock_ua = 0
let last_growth = 0
let last_level = 0

* step ib_c and read the small-signal growth of the x envelope
foreach level 10500 11000 11500 12000 12500
  alter iibc dc = $level*1e-9
  tran 5n 40u 0 5n
  let xd = v(x) - v(vmid)
  meas tran early_max max xd from=12u to=18u
  meas tran early_min min xd from=12u to=18u
  meas tran late_max max xd from=34u to=40u
  meas tran late_min min xd from=34u to=40u
  meas tran t1 when xd=0 rise=1 td=30u
  meas tran t6 when xd=0 rise=6 td=30u
  let growth = ln((late_max - late_min)/(early_max - early_min))/(22e-6*5/(t6 - t1))
  let level_ua = $level/1000
  let freq = 5e-6/(t6 - t1)
  echo "growth_per_cycle_ibc_na_$level = $&growth"
  echo "freq_mhz_ibc_na_$level = $&freq"
  if last_growth > 0
    if growth <= 0
      let lock_ua = last_level + (level_ua - last_level)*last_growth/(last_growth - growth)
    end
  end
  let last_growth = growth
  let last_level = level_ua
  destroy all
end
echo "lock_ibc_ua = $&lock_ua"

* run codes 0, 3 and 7 just below lock
alter iibc dc = lock_ua*0.98e-6
foreach code 0 3 7
  if $code = 0
    alter ef1 gain = 0
    alter ef0 gain = 0
    alter ef2 gain = 0
  end
  if $code = 3
    alter ef1 gain = 1
    alter ef0 gain = 1
    alter ef2 gain = 0
  end
  if $code = 7
    alter ef1 gain = 1
    alter ef0 gain = 1
    alter ef2 gain = 1
  end
  tran 5n 30u 0 5n
  let xd = v(x) - v(vmid)
  let wd = v(w) - v(vmid)
  meas tran t1 when xd=0 rise=1 td=15u
  meas tran t11 when xd=0 rise=11 td=15u
  meas tran tw when wd=0 rise=1 td=15u
  meas tran tx when xd=0 rise=1 td=$&tw
  let freq = 10e-6/(t11 - t1)
  let lag = (tx - tw)/(t11 - t1)*10*360
  echo "freq_mhz_code$code = $&freq"
  echo "lag_deg_code$code = $&lag"
  destroy all
end
.endc
.end
