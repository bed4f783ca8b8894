qosc_core start-up, frequency, quadrature and lock point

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

* kick x once the bias has settled
Ikick 0 x pulse(0 2u 3u 10n 10n 0.2u 1)

* next-stage gate loads
Cx x 0 0.1p
Cw w 0 0.1p

X1 x w fsel2 fsel1 fsel0 ib_a ib_b ib_c vmid vdd 0 qosc_core

.control
set num_threads=1
save v(x) v(w) v(vmid) i(vdd)
tran 5n 60u 0 5n

* time the last ten settled cycles of x
let xd = v(x) - v(vmid)
let wd = v(w) - v(vmid)
meas tran tx1 when xd=0 rise=1 td=45u
meas tran tx11 when xd=0 rise=11 td=45u
meas tran tw1 when wd=0 rise=1 td=45u
meas tran txa when xd=0 rise=1 td=$&tw1
meas tran xmax max v(x) from=45u to=60u
meas tran xmin min v(x) from=45u to=60u
meas tran wmax max v(w) from=45u to=60u
meas tran wmin min v(w) from=45u to=60u
meas tran idd avg i(vdd) from=45u to=60u
let period = (tx11 - tx1)/10
let freq_mhz = 1e-6/period
let lag_deg = (txa - tw1)/period*360
let amp_x_mv = (xmax - xmin)/2*1000
let amp_w_mv = (wmax - wmin)/2*1000
let idd_ua = -idd*1e6
echo "freq_mhz = $&freq_mhz"
echo "lag_deg = $&lag_deg"
echo "amp_x_mv = $&amp_x_mv"
echo "amp_w_mv = $&amp_w_mv"
echo "idd_ua = $&idd_ua"
.endc
.end
