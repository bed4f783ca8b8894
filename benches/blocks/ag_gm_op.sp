ag_gm operating point, saturation margin of every device at rest

* supplies and mid-rail
Vdd vdd 0 {vdd}
Vmid vmidsrc 0 {vdd/2}
Rmid vmidsrc vmid 100

* bias from the real reference so ib follows the corner
Xbias ib_a ib_b ib_lo ib_det ib_amp ib_servo bias_ok vdd 0 bias_cgm
Vla ib_lo 0 0.6
Vld ib_det 0 0.6
Vlm ib_amp 0 0.6
Vls ib_servo 0 0.6

* dual-output cell as gmB, outputs held at vmid
Vouta outa vmid 0
Voutb outb vmid 0
X2 vmid vmid outa outb ib_b vdd 0 ag_gm2

* single-output cell as gmA, output held at vmid
Vout out vmid 0
X1 vmid vmid out ib_a vdd 0 ag_gm

.control
set num_threads=1
op

* saturation margin, vds - vdsat in mV
let margin_m6_mv = 1000*(abs(@m.x2.xm6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x2.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let vds_m6_mv = 1000*abs(@m.x2.xm6.msky130_fd_pr__pfet_01v8_lvt[vds])
echo "margin_m6_mv = $&margin_m6_mv"
echo "vds_m6_mv = $&vds_m6_mv"
let margin_m6c_mv = 1000*(abs(@m.x2.xm6c.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x2.xm6c.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let vds_m6c_mv = 1000*abs(@m.x2.xm6c.msky130_fd_pr__pfet_01v8_lvt[vds])
echo "margin_m6c_mv = $&margin_m6c_mv"
echo "vds_m6c_mv = $&vds_m6c_mv"
let margin_m7_mv = 1000*(abs(@m.x2.xm7.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x2.xm7.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let vds_m7_mv = 1000*abs(@m.x2.xm7.msky130_fd_pr__pfet_01v8_lvt[vds])
echo "margin_m7_mv = $&margin_m7_mv"
echo "vds_m7_mv = $&vds_m7_mv"
let margin_m7c_mv = 1000*(abs(@m.x2.xm7c.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x2.xm7c.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let vds_m7c_mv = 1000*abs(@m.x2.xm7c.msky130_fd_pr__pfet_01v8_lvt[vds])
echo "margin_m7c_mv = $&margin_m7c_mv"
echo "vds_m7c_mv = $&vds_m7c_mv"
let margin_m8a_mv = 1000*(abs(@m.x2.xm8a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x2.xm8a.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let vds_m8a_mv = 1000*abs(@m.x2.xm8a.msky130_fd_pr__pfet_01v8_lvt[vds])
echo "margin_m8a_mv = $&margin_m8a_mv"
echo "vds_m8a_mv = $&vds_m8a_mv"
let margin_m8ca_mv = 1000*(abs(@m.x2.xm8ca.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x2.xm8ca.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let vds_m8ca_mv = 1000*abs(@m.x2.xm8ca.msky130_fd_pr__pfet_01v8_lvt[vds])
echo "margin_m8ca_mv = $&margin_m8ca_mv"
echo "vds_m8ca_mv = $&vds_m8ca_mv"
let margin_m9a_mv = 1000*(abs(@m.x2.xm9a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x2.xm9a.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let vds_m9a_mv = 1000*abs(@m.x2.xm9a.msky130_fd_pr__pfet_01v8_lvt[vds])
echo "margin_m9a_mv = $&margin_m9a_mv"
echo "vds_m9a_mv = $&vds_m9a_mv"
let margin_m9ca_mv = 1000*(abs(@m.x2.xm9ca.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x2.xm9ca.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let vds_m9ca_mv = 1000*abs(@m.x2.xm9ca.msky130_fd_pr__pfet_01v8_lvt[vds])
echo "margin_m9ca_mv = $&margin_m9ca_mv"
echo "vds_m9ca_mv = $&vds_m9ca_mv"
let margin_m12a_mv = 1000*(abs(@m.x2.xm12a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x2.xm12a.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let vds_m12a_mv = 1000*abs(@m.x2.xm12a.msky130_fd_pr__pfet_01v8_lvt[vds])
echo "margin_m12a_mv = $&margin_m12a_mv"
echo "vds_m12a_mv = $&vds_m12a_mv"
let margin_m12ca_mv = 1000*(abs(@m.x2.xm12ca.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x2.xm12ca.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let vds_m12ca_mv = 1000*abs(@m.x2.xm12ca.msky130_fd_pr__pfet_01v8_lvt[vds])
echo "margin_m12ca_mv = $&margin_m12ca_mv"
echo "vds_m12ca_mv = $&vds_m12ca_mv"
let margin_m1_mv = 1000*(abs(@m.x2.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.x2.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let vds_m1_mv = 1000*abs(@m.x2.xm1.msky130_fd_pr__nfet_01v8_lvt[vds])
echo "margin_m1_mv = $&margin_m1_mv"
echo "vds_m1_mv = $&vds_m1_mv"
let margin_m2_mv = 1000*(abs(@m.x2.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.x2.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let vds_m2_mv = 1000*abs(@m.x2.xm2.msky130_fd_pr__nfet_01v8_lvt[vds])
echo "margin_m2_mv = $&margin_m2_mv"
echo "vds_m2_mv = $&vds_m2_mv"
let margin_m10c_mv = 1000*(abs(@m.x2.xm10c.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.x2.xm10c.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let vds_m10c_mv = 1000*abs(@m.x2.xm10c.msky130_fd_pr__nfet_01v8_lvt[vds])
echo "margin_m10c_mv = $&margin_m10c_mv"
echo "vds_m10c_mv = $&vds_m10c_mv"
let margin_m11c_mv = 1000*(abs(@m.x2.xm11c.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.x2.xm11c.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let vds_m11c_mv = 1000*abs(@m.x2.xm11c.msky130_fd_pr__nfet_01v8_lvt[vds])
echo "margin_m11c_mv = $&margin_m11c_mv"
echo "vds_m11c_mv = $&vds_m11c_mv"
let margin_m13c_mv = 1000*(abs(@m.x2.xm13c.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.x2.xm13c.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let vds_m13c_mv = 1000*abs(@m.x2.xm13c.msky130_fd_pr__nfet_01v8_lvt[vds])
echo "margin_m13c_mv = $&margin_m13c_mv"
echo "vds_m13c_mv = $&vds_m13c_mv"
let margin_mb4_mv = 1000*(abs(@m.x2.xmb4.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.x2.xmb4.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let vds_mb4_mv = 1000*abs(@m.x2.xmb4.msky130_fd_pr__nfet_01v8_lvt[vds])
echo "margin_mb4_mv = $&margin_mb4_mv"
echo "vds_mb4_mv = $&vds_mb4_mv"
let margin_m3_mv = 1000*(abs(@m.x2.xm3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x2.xm3.msky130_fd_pr__nfet_01v8[vdsat]))
let vds_m3_mv = 1000*abs(@m.x2.xm3.msky130_fd_pr__nfet_01v8[vds])
echo "margin_m3_mv = $&margin_m3_mv"
echo "vds_m3_mv = $&vds_m3_mv"
let margin_m4_mv = 1000*(abs(@m.x2.xm4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x2.xm4.msky130_fd_pr__nfet_01v8[vdsat]))
let vds_m4_mv = 1000*abs(@m.x2.xm4.msky130_fd_pr__nfet_01v8[vds])
echo "margin_m4_mv = $&margin_m4_mv"
echo "vds_m4_mv = $&vds_m4_mv"
let margin_m10_mv = 1000*(abs(@m.x2.xm10.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x2.xm10.msky130_fd_pr__nfet_01v8[vdsat]))
let vds_m10_mv = 1000*abs(@m.x2.xm10.msky130_fd_pr__nfet_01v8[vds])
echo "margin_m10_mv = $&margin_m10_mv"
echo "vds_m10_mv = $&vds_m10_mv"
let margin_m11_mv = 1000*(abs(@m.x2.xm11.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x2.xm11.msky130_fd_pr__nfet_01v8[vdsat]))
let vds_m11_mv = 1000*abs(@m.x2.xm11.msky130_fd_pr__nfet_01v8[vds])
echo "margin_m11_mv = $&margin_m11_mv"
echo "vds_m11_mv = $&vds_m11_mv"
let margin_m13_mv = 1000*(abs(@m.x2.xm13.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x2.xm13.msky130_fd_pr__nfet_01v8[vdsat]))
let vds_m13_mv = 1000*abs(@m.x2.xm13.msky130_fd_pr__nfet_01v8[vds])
echo "margin_m13_mv = $&margin_m13_mv"
echo "vds_m13_mv = $&vds_m13_mv"
let margin_mb1_mv = 1000*(abs(@m.x2.xmb1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x2.xmb1.msky130_fd_pr__nfet_01v8[vdsat]))
let vds_mb1_mv = 1000*abs(@m.x2.xmb1.msky130_fd_pr__nfet_01v8[vds])
echo "margin_mb1_mv = $&margin_mb1_mv"
echo "vds_mb1_mv = $&vds_mb1_mv"
let vcp_v = v(x2.vcp)
let vcn_v = v(x2.vcn)
echo "vcp_v = $&vcp_v"
echo "vcn_v = $&vcn_v"
.endc
.end
