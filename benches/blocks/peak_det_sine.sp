peak_det with 1 MHz sines of 40, 50 and 60 mV peak

* supply, mid-rail and reference
Vdd vdd 0 {vdd}
Vmid vmid_src 0 {vdd/2}
Rmid vmid_src vmid 100
Bref ref_src 0 V = v(vmid) + 0.05
Rref ref_src vref_amp 1k

* sines about vmid, and one stepped from 50 to 60 mV and back to 40 mV
B40 s40 0 V = v(vmid) + 0.04*sin(2*pi*1e6*time)
B50 s50 0 V = v(vmid) + 0.05*sin(2*pi*1e6*time)
B60 s60 0 V = v(vmid) + 0.06*sin(2*pi*1e6*time)
Bstep sst 0 V = v(vmid) + (0.05 + 0.01*(time > 30u) - 0.02*(time > 50u))*sin(2*pi*1e6*time)
R40 s40 in40 1k
R50 s50 in50 1k
R60 s60 in60 1k
Rst sst inst 1k

* one detector for each input, each on its own bias current
X40 in40 vref_amp vmid vdet40 vrep40 ib40 vdd 0 peak_det
X50 in50 vref_amp vmid vdet50 vrep50 ib50 vdd 0 peak_det
X60 in60 vref_amp vmid vdet60 vrep60 ib60 vdd 0 peak_det
Xst inst vref_amp vmid vdetst vrepst ibst vdd 0 peak_det
I40 vdd ib40 5u
I50 vdd ib50 5u
I60 vdd ib60 5u
Ist vdd ibst 5u

* agc_amp input load
Cl40 vdet40 0 20f
Cl50 vdet50 0 20f
Cl60 vdet60 0 20f
Clst vdetst 0 20f

.control
set num_threads=1
save v(vdet40) v(vrep40) v(vdet50) v(vrep50) v(vdet60) v(vrep60) v(vdetst) v(vrepst) i(Vdd)
tran 20n 70u
let dv40 = v(vdet40) - v(vrep40)
let dv50 = v(vdet50) - v(vrep50)
let dv60 = v(vdet60) - v(vrep60)
let dvst = v(vdetst) - v(vrepst)

* settled levels, ripple and current of one detector
meas tran m40 avg dv40 from=26u to=30u
meas tran m50 avg dv50 from=26u to=30u
meas tran m60 avg dv60 from=26u to=30u
meas tran r50 pp dv50 from=26u to=30u
meas tran vrep50 avg v(vrep50) from=26u to=30u
meas tran idd avg i(Vdd) from=26u to=30u

* settling of the stepped detector to 90% of each change
meas tran s50 avg dvst from=26u to=30u
meas tran s60 avg dvst from=46u to=50u
meas tran s40 avg dvst from=66u to=70u
let up90 = s50 + 0.9*(s60 - s50)
let down90 = s60 + 0.9*(s40 - s60)
meas tran t_up when dvst=up90 rise=1 td=30u
meas tran t_down when dvst=down90 fall=1 td=50u

if t_down > 50u
  let dv40_mv = 1e3*m40
  let dv50_mv = 1e3*m50
  let dv60_mv = 1e3*m60
  let kd = (m60 - m40)/0.02
  let ripple_mv = 1e3*r50
  let settle_up_us = 1e6*(t_up - 30u)
  let settle_down_us = 1e6*(t_down - 50u)
  let idd_ua = -1e6*idd/4
  echo "dv40_mv = $&dv40_mv"
  echo "dv50_mv = $&dv50_mv"
  echo "dv60_mv = $&dv60_mv"
  echo "kd = $&kd"
  echo "ripple_mv = $&ripple_mv"
  echo "vrep_v = $&vrep50"
  echo "settle_up_us = $&settle_up_us"
  echo "settle_down_us = $&settle_down_us"
  echo "idd_ua = $&idd_ua"
end
.endc
.end
