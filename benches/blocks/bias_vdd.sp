bias_cgm output currents and cascode headroom against vdd

* supply, stepped by alter
Vdd vdd 0 dc {vdd}

Xbias ib_a ib_b ib_lo ib_det ib_amp ib_servo bias_ok vdd 0 bias_cgm

* receiving diodes as drawn in the blocks, ib_a and ib_det read through 0 V sources
Vsense ib_a load_a 0
XLA1 load_a load_a 0 0 sky130_fd_pr__nfet_01v8 W=20 L=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XLA2 load_a load_a 0 0 sky130_fd_pr__nfet_01v8 W=20 L=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XLB1 ib_b ib_b 0 0 sky130_fd_pr__nfet_01v8 W=20 L=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XLB2 ib_b ib_b 0 0 sky130_fd_pr__nfet_01v8 W=20 L=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XLLO ib_lo ib_lo 0 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=4 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74
Vsensedet ib_det load_det 0
XLDET load_det load_det 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
XLAMP ib_amp ib_amp 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
XLSRV ib_servo ib_servo 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
save i(vsense) i(vsensedet) v(ib_det) v(xbias.adet) v(xbias.vcp) v(xbias.a3) v(xbias.pg) v(xbias.m2d) v(xbias.nr) v(xbias.sense) v(load_a)

* settle at each supply
foreach supply 1.62 1.8 1.98
  alter vdd dc = $supply
  tran 10n 20u 0 20n
  meas tran ia find i(vsense) at=20u
  meas tran idet find i(vsensedet) at=20u
  meas tran pin find v(ib_det) at=20u
  meas tran source find v(xbias.adet) at=20u
  meas tran cascode_gate find v(xbias.vcp) at=20u
  meas tran mirror_node find v(xbias.a3) at=20u
  meas tran m2_drain find v(xbias.m2d) at=20u
  meas tran m2_source find v(xbias.nr) at=20u
  let mirror_vsd = $supply - mirror_node
  let cascode_vsd = source - pin
  let m2_vds = m2_drain - m2_source
  let ia_ua = ia*1e6
  let idet_ua = idet*1e6
  set tag = "$supply"
  if $supply = 1.62
    set tag = low
  end
  if $supply = 1.8
    set tag = mid
  end
  if $supply = 1.98
    set tag = high
  end
  echo "ib_a_ua_$tag = $&ia_ua"
  echo "ib_det_ua_$tag = $&idet_ua"
  echo "mirror_vsd_$tag = $&mirror_vsd"
  echo "det_cascode_vsd_$tag = $&cascode_vsd"
  echo "m2_vds_$tag = $&m2_vds"
  set ia_$tag = $&ia
  destroy all
end

* spread of ib_a over the supply span
let span_pct = ($ia_high - $ia_low)/$ia_mid*100
echo "ib_a_supply_span_pct = $&span_pct"
.endc
.end
