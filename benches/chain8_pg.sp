* chain8_pg: eight afkeep_pg_1 stages, one wave every 1.0 ns
* The G rails of each stage drive A and A_N of the next, and its P rails drive B and
* B_N, so every output drives one input pin of the next cell, which gates both of its
* pairs, plus 5 fF. Stages 2, 4, 6 and 8 take A = G, and stages 1, 3, 5 and 7 take the
* G rails crossed (A = G_N, A_N = G). Five shaping stages of the same cell turn the
* source pulses into the family's own pulse, so that stage 1 sees the code
* (A, B) = (1, 1) in the true waves (from 1, 3, 5 ... ns) and (0, 0) in the false
* waves (from 2, 4, 6 ... ns). Along the chain the true waves
* then give G = 1, 0, 1, 0 ... and P = 0, 1, 0, 1 ... from stage 1, and the false waves
* the codes (0, 0), (1, 0), (0, 1), (1, 1), (1, 0) ... from stage 2, after which both
* waves carry the same codes. A ninth cell loads stage 8.
*
* Latency per stage of a rail is the time between its rises at VDD/2 at the first and
* the last stage that fire it in the third true wave, over the number of stages between
* them: stages 1 and 7 for G and P_N, 2 and 8 for G_N and P. The width ratio takes the
* widths at VDD/2 at the same two stages. The quiet fraction is the highest level of a
* rail that must stay low, over every stage in the third true and third false wave, each
* stage's window running from 0.3 ns before to 0.6 ns after the rise of its firing G rail.

vdd vdd 0 {vdd}
vss vss 0 0

.param edge=20p width=280p
vtrue st 0 pulse(0 {vdd} 1n {edge} {edge} {width} 2n)
vfalse sf 0 pulse(0 {vdd} 2n {edge} {edge} {width} 2n)
* a pair of afkeep_inv_1 for each input pin of the first shaping stage
xita1 st sta vdd vss afkeep_inv_1
xita2 sta sa vdd vss afkeep_inv_1
xitb1 st stb vdd vss afkeep_inv_1
xitb2 stb sb vdd vss afkeep_inv_1
xifa1 sf sfa vdd vss afkeep_inv_1
xifa2 sfa sna vdd vss afkeep_inv_1
xifb1 sf sfb vdd vss afkeep_inv_1
xifb2 sfb snb vdd vss afkeep_inv_1

* pins: A A_N B B_N G G_N P P_N
xshape1 sa sna sb snb gs1 gns1 ps1 pns1 vdd vss afkeep_pg_1
cgs1 gs1 0 5f
cgns1 gns1 0 5f
cps1 ps1 0 5f
cpns1 pns1 0 5f
xshape2 gns1 gs1 ps1 pns1 gs2 gns2 ps2 pns2 vdd vss afkeep_pg_1
cgs2 gs2 0 5f
cgns2 gns2 0 5f
cps2 ps2 0 5f
cpns2 pns2 0 5f
xshape3 gs2 gns2 ps2 pns2 gs3 gns3 ps3 pns3 vdd vss afkeep_pg_1
cgs3 gs3 0 5f
cgns3 gns3 0 5f
cps3 ps3 0 5f
cpns3 pns3 0 5f
xshape4 gs3 gns3 ps3 pns3 gs4 gns4 ps4 pns4 vdd vss afkeep_pg_1
cgs4 gs4 0 5f
cgns4 gns4 0 5f
cps4 ps4 0 5f
cpns4 pns4 0 5f
xshape5 gns4 gs4 ps4 pns4 g0 gn0 p0 pn0 vdd vss afkeep_pg_1
cg0 g0 0 5f
cgn0 gn0 0 5f
cp0 p0 0 5f
cpn0 pn0 0 5f

x1 gn0 g0 p0 pn0 g1 gn1 p1 pn1 vdd vss afkeep_pg_1
cg1 g1 0 5f
cgn1 gn1 0 5f
cp1 p1 0 5f
cpn1 pn1 0 5f
x2 g1 gn1 p1 pn1 g2 gn2 p2 pn2 vdd vss afkeep_pg_1
cg2 g2 0 5f
cgn2 gn2 0 5f
cp2 p2 0 5f
cpn2 pn2 0 5f
x3 gn2 g2 p2 pn2 g3 gn3 p3 pn3 vdd vss afkeep_pg_1
cg3 g3 0 5f
cgn3 gn3 0 5f
cp3 p3 0 5f
cpn3 pn3 0 5f
x4 g3 gn3 p3 pn3 g4 gn4 p4 pn4 vdd vss afkeep_pg_1
cg4 g4 0 5f
cgn4 gn4 0 5f
cp4 p4 0 5f
cpn4 pn4 0 5f
x5 gn4 g4 p4 pn4 g5 gn5 p5 pn5 vdd vss afkeep_pg_1
cg5 g5 0 5f
cgn5 gn5 0 5f
cp5 p5 0 5f
cpn5 pn5 0 5f
x6 g5 gn5 p5 pn5 g6 gn6 p6 pn6 vdd vss afkeep_pg_1
cg6 g6 0 5f
cgn6 gn6 0 5f
cp6 p6 0 5f
cpn6 pn6 0 5f
x7 gn6 g6 p6 pn6 g7 gn7 p7 pn7 vdd vss afkeep_pg_1
cg7 g7 0 5f
cgn7 gn7 0 5f
cp7 p7 0 5f
cpn7 pn7 0 5f
x8 g7 gn7 p7 pn7 g8 gn8 p8 pn8 vdd vss afkeep_pg_1
cg8 g8 0 5f
cgn8 gn8 0 5f
cp8 p8 0 5f
cpn8 pn8 0 5f
xload gn8 g8 p8 pn8 gl gnl pl pnl vdd vss afkeep_pg_1
cgl gl 0 5f
cgnl gnl 0 5f
cpl pl 0 5f
cpnl pnl 0 5f

.control
tran 1p 11.5n 0 2p
let supply = vecmax(v(vdd))
let half = supply / 2

* third true wave: G and P_N fire at the odd stages, G_N and P at the even ones; each
* stage's rises are taken after the G rail of the stage before has risen
meas tran tg1 when v(g1)=$&half rise=3
meas tran tp1 when v(pn1)=$&half rise=1 from=$&tg1
meas tran tg2 when v(gn2)=$&half rise=1 from=$&tg1
meas tran tp2 when v(p2)=$&half rise=1 from=$&tg1
meas tran tg3 when v(g3)=$&half rise=1 from=$&tg2
meas tran tp3 when v(pn3)=$&half rise=1 from=$&tg2
meas tran tg4 when v(gn4)=$&half rise=1 from=$&tg3
meas tran tp4 when v(p4)=$&half rise=1 from=$&tg3
meas tran tg5 when v(g5)=$&half rise=1 from=$&tg4
meas tran tp5 when v(pn5)=$&half rise=1 from=$&tg4
meas tran tg6 when v(gn6)=$&half rise=1 from=$&tg5
meas tran tp6 when v(p6)=$&half rise=1 from=$&tg5
meas tran tg7 when v(g7)=$&half rise=1 from=$&tg6
meas tran tp7 when v(pn7)=$&half rise=1 from=$&tg6
meas tran tg8 when v(gn8)=$&half rise=1 from=$&tg7
meas tran tp8 when v(p8)=$&half rise=1 from=$&tg7

meas tran fall_g1 when v(g1)=$&half fall=1 from=$&tg1
meas tran fall_g7 when v(g7)=$&half fall=1 from=$&tg7
meas tran fall_gn2 when v(gn2)=$&half fall=1 from=$&tg2
meas tran fall_gn8 when v(gn8)=$&half fall=1 from=$&tg8
meas tran fall_p2 when v(p2)=$&half fall=1 from=$&tp2
meas tran fall_p8 when v(p8)=$&half fall=1 from=$&tp8
meas tran fall_pn1 when v(pn1)=$&half fall=1 from=$&tp1
meas tran fall_pn7 when v(pn7)=$&half fall=1 from=$&tp7

let latency_g_ps = (tg7 - tg1) / 6 * 1e12
let latency_gn_ps = (tg8 - tg2) / 6 * 1e12
let latency_p_ps = (tp8 - tp2) / 6 * 1e12
let latency_pn_ps = (tp7 - tp1) / 6 * 1e12
let width_first_g_ps = (fall_g1 - tg1) * 1e12
let width_last_g_ps = (fall_g7 - tg7) * 1e12
let width_first_gn_ps = (fall_gn2 - tg2) * 1e12
let width_last_gn_ps = (fall_gn8 - tg8) * 1e12
let width_first_p_ps = (fall_p2 - tp2) * 1e12
let width_last_p_ps = (fall_p8 - tp8) * 1e12
let width_first_pn_ps = (fall_pn1 - tp1) * 1e12
let width_last_pn_ps = (fall_pn7 - tp7) * 1e12
let width_ratio_g = width_last_g_ps / width_first_g_ps
let width_ratio_gn = width_last_gn_ps / width_first_gn_ps
let width_ratio_p = width_last_p_ps / width_first_p_ps
let width_ratio_pn = width_last_pn_ps / width_first_pn_ps

* the highest level that both rails of one pair reach together, over the run
let both_g = 0
let both_p = 0
foreach stage 1 2 3 4 5 6 7 8
  let low = (v(g$stage) lt v(gn$stage)) * v(g$stage) + (v(g$stage) ge v(gn$stage)) * v(gn$stage)
  let both_g = (vecmax(low) gt both_g) * vecmax(low) + (vecmax(low) le both_g) * both_g
  let low = (v(p$stage) lt v(pn$stage)) * v(p$stage) + (v(p$stage) ge v(pn$stage)) * v(pn$stage)
  let both_p = (vecmax(low) gt both_p) * vecmax(low) + (vecmax(low) le both_p) * both_p
end
let both_rails_g_fraction = both_g / supply
let both_rails_p_fraction = both_p / supply

* third false wave: G_N fires at stages 1 to 4, 6 and 8 and G at 5 and 7
meas tran fg1 when v(gn1)=$&half rise=3
meas tran fg2 when v(gn2)=$&half rise=1 from=$&fg1
meas tran fg3 when v(gn3)=$&half rise=1 from=$&fg2
meas tran fg4 when v(gn4)=$&half rise=1 from=$&fg3
meas tran fg5 when v(g5)=$&half rise=1 from=$&fg4
meas tran fg6 when v(gn6)=$&half rise=1 from=$&fg5
meas tran fg7 when v(g7)=$&half rise=1 from=$&fg6
meas tran fg8 when v(gn8)=$&half rise=1 from=$&fg7

* the rails that must stay low in each wave's window at each stage
let quiet = 0
foreach stage 1 3 5 7
  let window_from = tg$stage - 0.3e-9
  let window_to = tg$stage + 0.6e-9
  meas tran high1 max v(gn$stage) from=$&window_from to=$&window_to
  meas tran high2 max v(p$stage) from=$&window_from to=$&window_to
  let quiet = (high1 gt quiet) * high1 + (high1 le quiet) * quiet
  let quiet = (high2 gt quiet) * high2 + (high2 le quiet) * quiet
end
foreach stage 2 4 6 8
  let window_from = tg$stage - 0.3e-9
  let window_to = tg$stage + 0.6e-9
  meas tran high1 max v(g$stage) from=$&window_from to=$&window_to
  meas tran high2 max v(pn$stage) from=$&window_from to=$&window_to
  let quiet = (high1 gt quiet) * high1 + (high1 le quiet) * quiet
  let quiet = (high2 gt quiet) * high2 + (high2 le quiet) * quiet
end
* false wave: G and P stay low at stages 1 and 2, G and P_N at 3, 4, 6 and 8, G_N and P at 5 and 7
foreach stage 1 2
  let window_from = fg$stage - 0.3e-9
  let window_to = fg$stage + 0.6e-9
  meas tran high1 max v(g$stage) from=$&window_from to=$&window_to
  meas tran high2 max v(p$stage) from=$&window_from to=$&window_to
  let quiet = (high1 gt quiet) * high1 + (high1 le quiet) * quiet
  let quiet = (high2 gt quiet) * high2 + (high2 le quiet) * quiet
end
foreach stage 3 4 6 8
  let window_from = fg$stage - 0.3e-9
  let window_to = fg$stage + 0.6e-9
  meas tran high1 max v(g$stage) from=$&window_from to=$&window_to
  meas tran high2 max v(pn$stage) from=$&window_from to=$&window_to
  let quiet = (high1 gt quiet) * high1 + (high1 le quiet) * quiet
  let quiet = (high2 gt quiet) * high2 + (high2 le quiet) * quiet
end
foreach stage 5 7
  let window_from = fg$stage - 0.3e-9
  let window_to = fg$stage + 0.6e-9
  meas tran high1 max v(gn$stage) from=$&window_from to=$&window_to
  meas tran high2 max v(p$stage) from=$&window_from to=$&window_to
  let quiet = (high1 gt quiet) * high1 + (high1 le quiet) * quiet
  let quiet = (high2 gt quiet) * high2 + (high2 le quiet) * quiet
end
let quiet_fraction = quiet / supply

* stage condition at stage 5 in the third true wave (equation 3.14 in Section 3.4 of
* the dissertation Asynchronous Wave Pipelines for Energy Efficient Gigahertz VLSI),
* where the code (1, 1) discharges GX through A over B and PX_N through A over the B
* foot. Both nodes lock out on B, so each pullup is timed from the later of the fall of
* B (P of stage 4) and the fall of the pair's own reset node.
let input_rise = (tg4 gt tp4) * tg4 + (tg4 le tp4) * tp4
meas tran fall_b5 when v(p4)=$&half fall=1 from=$&tp4
meas tran xg5f when v(x5.gx)=$&half fall=1 from=$&tg4
meas tran xg5r when v(x5.gx)=$&half rise=1 from=$&xg5f
meas tran rg5f when v(x5.gr)=$&half fall=1 from=$&xg5f
meas tran fall_g5 when v(g5)=$&half fall=1 from=$&tg5
meas tran xp5f when v(x5.px_n)=$&half fall=1 from=$&tg4
meas tran xp5r when v(x5.px_n)=$&half rise=1 from=$&xp5f
meas tran rp5f when v(x5.pr)=$&half fall=1 from=$&xp5f
meas tran fall_pn5 when v(pn5)=$&half fall=1 from=$&tp5

let pullup_g_waits_for_r = rg5f gt fall_b5
let pullup_g_start = pullup_g_waits_for_r * rg5f + (1 - pullup_g_waits_for_r) * fall_b5
let pulldown_g_ps = (xg5f - input_rise) * 1e12
let rise_inv_g_ps = (tg5 - xg5f) * 1e12
let pullup_g_ps = (xg5r - pullup_g_start) * 1e12
let fall_inv_g_ps = (fall_g5 - xg5r) * 1e12
let stage_margin_g_ps = pulldown_g_ps + rise_inv_g_ps - pullup_g_ps - fall_inv_g_ps

let pullup_p_waits_for_r = rp5f gt fall_b5
let pullup_p_start = pullup_p_waits_for_r * rp5f + (1 - pullup_p_waits_for_r) * fall_b5
let pulldown_p_ps = (xp5f - input_rise) * 1e12
let rise_inv_p_ps = (tp5 - xp5f) * 1e12
let pullup_p_ps = (xp5r - pullup_p_start) * 1e12
let fall_inv_p_ps = (fall_pn5 - xp5r) * 1e12
let stage_margin_p_ps = pulldown_p_ps + rise_inv_p_ps - pullup_p_ps - fall_inv_p_ps

print latency_g_ps latency_gn_ps latency_p_ps latency_pn_ps
print width_first_g_ps width_last_g_ps width_first_gn_ps width_last_gn_ps
print width_first_p_ps width_last_p_ps width_first_pn_ps width_last_pn_ps
print width_ratio_g width_ratio_gn width_ratio_p width_ratio_pn
print both_rails_g_fraction both_rails_p_fraction quiet_fraction
print pulldown_g_ps rise_inv_g_ps pullup_g_ps fall_inv_g_ps pullup_g_waits_for_r
print pulldown_p_ps rise_inv_p_ps pullup_p_ps fall_inv_p_ps pullup_p_waits_for_r
print stage_margin_g_ps stage_margin_p_ps
.endc
.end
