peak_det error on a 50 mV sine, referred to the Q peak

* supply, mid-rail and reference
Vdd vdd 0 {vdd}
Vmid vmid_src 0 {vdd/2}
Rmid vmid_src vmid 100
Bref ref_src 0 V = v(vmid) + 0.05
Rref ref_src vref_amp 1k

* 1 MHz sines about vmid, 50 mV peak and 5 mV either side of it for the detector's slope
B45 s45 0 V = v(vmid) + 0.045*sin(2*pi*1e6*time)
B50 s50 0 V = v(vmid) + 0.05*sin(2*pi*1e6*time)
B55 s55 0 V = v(vmid) + 0.055*sin(2*pi*1e6*time)
R45 s45 in45 1k
R50 s50 in50 1k
R55 s55 in55 1k

* one detector for each sine, each on its own ideal bias at the 5 uA of bias_cgm's ib_det
X45 in45 vref_amp vmid vdet45 vrep45 ib45 vdd 0 peak_det
X50 in50 vref_amp vmid vdet50 vrep50 ib50 vdd 0 peak_det
X55 in55 vref_amp vmid vdet55 vrep55 ib55 vdd 0 peak_det
I45 vdd ib45 5u
I50 vdd ib50 5u
I55 vdd ib55 5u

* agc_amp inputs and their routes
Cd45 vdet45 0 20f
Cd50 vdet50 0 20f
Cd55 vdet55 0 20f
Cr45 vrep45 0 20f
Cr50 vrep50 0 20f
Cr55 vrep55 0 20f

.control
set num_threads=1
save v(vdet45) v(vrep45) v(vdet50) v(vrep50) v(vdet55) v(vrep55)
tran 20n 30u
let dv45 = v(vdet45) - v(vrep45)
let dv50 = v(vdet50) - v(vrep50)
let dv55 = v(vdet55) - v(vrep55)

* average the last five of 30 cycles, and the five before them to show the settling
meas tran m45 avg dv45 from=25u to=30u
meas tran m50 avg dv50 from=25u to=30u
meas tran m55 avg dv55 from=25u to=30u
meas tran early50 avg dv50 from=20u to=25u

* refer vdet - vrep to the Q peak through the detector's slope at 50 mV
let kd = (m55 - m45)/0.01
if kd > 0
  let dv_mv = 1e3*m50
  let error_mv = 1e3*m50/kd
  let settling_mv = 1e3*(m50 - early50)/kd
  echo "dv_mv = $&dv_mv"
  echo "kd = $&kd"
  echo "error_mv = $&error_mv"
  echo "settling_mv = $&settling_mv"
end
.endc
.end
