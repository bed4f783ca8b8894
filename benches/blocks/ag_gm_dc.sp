ag_gm dc transfer, gm versus ib, linearity and output resistance

* supplies, ib fed from its own source to keep it out of idd
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vmid vmidsrc 0 {vdd/2}
Rmid vmidsrc vmid 100

* differential input about vmid
Vdiff vd 0 0
Ep inp vmid vd 0 0.5
En inn vmid vd 0 -0.5

* single output cell, out held at vmid
Iib vbench ib 10u
Vout out vmid 0
X1 inp inn out ib vdd 0 ag_gm

* dual output cell on its own inputs and bias
Ep2 inp2 vmid vd 0 0.5
En2 inn2 vmid vd 0 -0.5
Iib2 vbench ib2 10u
Vouta outa vmid 0
Voutb outb vmid 0
Vdd2 vdd2 0 {vdd}
X2 inp2 inn2 outa outb ib2 vdd2 0 ag_gm2

.control
set num_threads=1

* read supply currents at rest, ib excluded
op
let idd_ua = -i(vdd)*1e6
let idd2_ua = -i(vdd2)*1e6
echo "idd_ua = $&idd_ua"
echo "idd_gm2_ua = $&idd2_ua"
destroy all

* sweep the differential input over +-150 mV
dc vdiff -0.15 0.15 0.005
let iout = i(vout)
let gm = deriv(iout)
let ia = i(vouta)
let ib2 = i(voutb)
meas dc gm_zero find gm at=0
meas dc hpos find iout at=0.071
meas dc hneg find iout at=-0.071
meas dc qpos find iout at=0.0355
meas dc qneg find iout at=-0.0355
meas dc gm_edge find gm at=0.15
meas dc offset_v when iout=0
meas dc ia_pos find ia at=0.01
meas dc ia_neg find ia at=-0.01
meas dc ib_pos find ib2 at=0.01
meas dc ib_neg find ib2 at=-0.01
meas dc ib_zero find ib2 at=0
meas dc ia_zero find ia at=0
meas dc offset_a_v when ia=0
meas dc offset_b_v when ib2=0
if gm_zero > 0
  let gm_print = gm_zero*1e6
  echo "gm_us = $&gm_print"
  let edge_pct = (gm_edge/gm_zero - 1)*100
  echo "gm_expansion_150mv_pct = $&edge_pct"
end

* fit the odd part with a1*v + a3*v^3 through 71 and 35.5 mV
let odd_full = (hpos - hneg)/2
let odd_half = (qpos - qneg)/2
let cubic = (4/3)*(odd_full - 2*odd_half)
let linear = odd_full - cubic
let hd3_pct = abs(cubic/(4*linear))*100
echo "hd3_pct = $&hd3_pct"
let offset_mv = offset_v*1000
echo "offset_mv = $&offset_mv"
let offset_out_mv = offset_a_v*1000
let offset_out2_mv = offset_b_v*1000
echo "gm2_offset_out_mv = $&offset_out_mv"
echo "gm2_offset_out2_mv = $&offset_out2_mv"

* compare the two outputs of ag_gm2
let gm_out1 = (ia_pos - ia_neg)/0.02*1e6
let gm_out2 = (ib_pos - ib_neg)/0.02*1e6
let out2_match_pct = (gm_out2/gm_out1 - 1)*100
let out_diff_na = (ib_zero - ia_zero)*1e9
echo "gm2_out_us = $&gm_out1"
echo "gm2_out2_us = $&gm_out2"
echo "out2_match_pct = $&out2_match_pct"
echo "out2_offset_na = $&out_diff_na"
destroy all

* step the output about vmid for its resistance
dc vout -0.1 0.1 0.01
let io = i(vout)
meas dc ilow find io at=-0.05
meas dc ihigh find io at=0.05
let rout_mohm = 0.1/abs(ihigh - ilow)/1e6
echo "rout_mohm = $&rout_mohm"
destroy all

* sweep ib for gm versus bias
foreach level 5u 7u 10u 14u 20u 28u
  alter iib dc = $level
  dc vdiff -0.005 0.005 0.005
  let slope = (i(vout)[2] - i(vout)[0])/0.01*1e6
    echo "gm_at_ib_$level = $&slope"
  destroy all
end
.endc
.end
