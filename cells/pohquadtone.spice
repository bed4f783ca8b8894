* pohquadtone top
.subckt pohquadtone vdd vss vmid vref_amp fsel2 fsel1 fsel0 out_i out_q

* oscillator core: I is w, Q is x
Xcore out_q out_i fsel2 fsel1 fsel0 ib_a ib_b ib_c vmid vdd vss qosc_core

* constant-gm bias
Xbias ib_a ib_b ib_lo ib_det ib_amp ib_servo bias_ok vdd vss bias_cgm

* amplitude loop
Xdet out_q vref_amp vmid vdet vrep ib_det vdd vss peak_det
Xagc vdet vrep vctl bias_ok ib_amp vdd vss agc_amp
Xvtoi vctl bias_ok ib_lo ib_c vdd vss vtoi

* Q offset servo, correction into w
Xservo out_q vmid out_i ib_servo vdd vss q_servo

.ends pohquadtone
