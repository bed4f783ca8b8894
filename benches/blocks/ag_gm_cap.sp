ag_gm capacitance on the w node

* supplies and bias
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vmid vmidsrc 0 {vdd/2}
Rmid vmidsrc vmid 100
Iiba vbench iba 10u
Iibb vbench ibb 10u
Iibc vbench ibc 10u

* each w connection driven from its own source at vmid
Vga wa vmid dc 0 ac 1
Vgc wc vmid dc 0 ac 1
Vgo wo vmid dc 0 ac 1
Vgb wb vmid dc 0 ac 1

* gmA input, gmC input and output, gmB second output
* gmC is split into two copies so its own transconductance does not show up as a reactance.
Xa wa vmid za iba vdd 0 ag_gm
Vza za vmid 0
Xc vmid wc zc ibc vdd 0 ag_gm
Vzc zc vmid 0
Iibo vbench ibo 10u
Xo vmid vmid wo ibo vdd 0 ag_gm
Xb vmid vmid xb wb ibb vdd 0 ag_gm2
Vxb xb vmid 0

* gmA phase lag from its output current
Vpa pa vmid dc 0 ac 1
Iibp vbench ibp 10u
Xp pa vmid zp ibp vdd 0 ag_gm
Vzp zp vmid 0

.control
set num_threads=1

* read each capacitance at 1 MHz from the reactive current
ac lin 1 1meg 1meg
let c_gma_inp_ff = -imag(i(vga))/(2*pi*1e6)*1e15
let c_gmc_inn_ff = -imag(i(vgc))/(2*pi*1e6)*1e15
let c_gmc_out_ff = -imag(i(vgo))/(2*pi*1e6)*1e15
let c_gmb_out2_ff = -imag(i(vgb))/(2*pi*1e6)*1e15
let c_w_ff = c_gma_inp_ff + c_gmc_inn_ff + c_gmc_out_ff + c_gmb_out2_ff
echo "c_gma_inp_ff = $&c_gma_inp_ff"
echo "c_gmc_inn_ff = $&c_gmc_inn_ff"
echo "c_gmc_out_ff = $&c_gmc_out_ff"
echo "c_gmb_out2_ff = $&c_gmb_out2_ff"
echo "c_w_ff = $&c_w_ff"
let lag_deg = -ph(i(vzp))*180/pi
let delay_ns = lag_deg/360/1e6*1e9
echo "gm_lag_1mhz_deg = $&lag_deg"
echo "gm_delay_ns = $&delay_ns"
.endc
.end
