peak_det input capacitance on out_q

* supply, mid-rail and reference
Vdd vdd 0 {vdd}
Vmid vmid 0 {vdd/2}
Vref vref_amp 0 {vdd/2 + 0.05}
Iib vdd ib 5u

* Q input at vmid with a 1 V AC drive, read through its own source
Vin in vmid dc 0 ac 1
Xdet in vref_amp vmid vdet vrep ib vdd 0 peak_det

.control
set num_threads=1
op
ac lin 1 1meg 1meg
let cin = -imag(i(vin))/(2*pi*1e6)
let cin_ff = 1e15*cin
echo "cin_ff = $&cin_ff"
.endc
.end
