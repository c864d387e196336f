* chain8: eight afkeep_and2dr_1 stages, one wave every 1.0 ns
* Each stage drives A and B of the next (two inputs of its own kind) plus 5 fF on
* each rail. Three stages of the same cell shape the ideal source pulses into the
* family's own pulse before stage 1, and a ninth cell loads stage 8. True waves
* start at 1, 3, 5 ... ns and false waves at 2, 4, 6 ... ns. The source pulse is
* wide enough to fire a shaping stage at ss and 125 C.

vdd vdd 0 {vdd}
vss vss 0 0

.param edge=20p width=280p
vtrue st 0 pulse(0 {vdd} 1n {edge} {edge} {width} 2n)
vfalse sf 0 pulse(0 {vdd} 2n {edge} {edge} {width} 2n)
xit1 st st1 vdd vss afkeep_inv_1
xit2 st1 s0 vdd vss afkeep_inv_1
xif1 sf sf1 vdd vss afkeep_inv_1
xif2 sf1 sn0 vdd vss afkeep_inv_1

xshape1 s0 sn0 s0 sn0 p1 pn1 vdd vss afkeep_and2dr_1
cp1 p1 0 5f
cpn1 pn1 0 5f
xshape2 p1 pn1 p1 pn1 p2 pn2 vdd vss afkeep_and2dr_1
cp2 p2 0 5f
cpn2 pn2 0 5f
xshape3 p2 pn2 p2 pn2 y0 yn0 vdd vss afkeep_and2dr_1
cy0 y0 0 5f
cyn0 yn0 0 5f

x1 y0 yn0 y0 yn0 y1 yn1 vdd vss afkeep_and2dr_1
c1 y1 0 5f
cn1 yn1 0 5f
x2 y1 yn1 y1 yn1 y2 yn2 vdd vss afkeep_and2dr_1
c2 y2 0 5f
cn2 yn2 0 5f
x3 y2 yn2 y2 yn2 y3 yn3 vdd vss afkeep_and2dr_1
c3 y3 0 5f
cn3 yn3 0 5f
x4 y3 yn3 y3 yn3 y4 yn4 vdd vss afkeep_and2dr_1
c4 y4 0 5f
cn4 yn4 0 5f
x5 y4 yn4 y4 yn4 y5 yn5 vdd vss afkeep_and2dr_1
c5 y5 0 5f
cn5 yn5 0 5f
x6 y5 yn5 y5 yn5 y6 yn6 vdd vss afkeep_and2dr_1
c6 y6 0 5f
cn6 yn6 0 5f
x7 y6 yn6 y6 yn6 y7 yn7 vdd vss afkeep_and2dr_1
c7 y7 0 5f
cn7 yn7 0 5f
x8 y7 yn7 y7 yn7 y8 yn8 vdd vss afkeep_and2dr_1
c8 y8 0 5f
cn8 yn8 0 5f
xload y8 yn8 y8 yn8 yl ynl vdd vss afkeep_and2dr_1
cl yl 0 5f
cnl ynl 0 5f

.control
tran 1p 11n 0 2p
let supply = vecmax(v(vdd))
let half = supply / 2

* the third true wave (from 5 ns) and the third false wave (from 6 ns)
meas tran y1r when v(y1)=$&half rise=3
meas tran y1f when v(y1)=$&half fall=3
meas tran y8r when v(y8)=$&half rise=3
meas tran y8f when v(y8)=$&half fall=3
meas tran n1r when v(yn1)=$&half rise=3
meas tran n1f when v(yn1)=$&half fall=3
meas tran n8r when v(yn8)=$&half rise=3
meas tran n8f when v(yn8)=$&half fall=3

let latency_y_ps = (y8r - y1r) / 7 * 1e12
let latency_yn_ps = (n8r - n1r) / 7 * 1e12
let width1_y_ps = (y1f - y1r) * 1e12
let width8_y_ps = (y8f - y8r) * 1e12
let width1_yn_ps = (n1f - n1r) * 1e12
let width8_yn_ps = (n8f - n8r) * 1e12
let width_ratio_y = width8_y_ps / width1_y_ps
let width_ratio_yn = width8_yn_ps / width1_yn_ps

* the highest level that both rails of one stage reach together, over the run
let both = 0
foreach stage 1 2 3 4 5 6 7 8
  let low = (v(y$stage) lt v(yn$stage)) * v(y$stage) + (v(y$stage) ge v(yn$stage)) * v(yn$stage)
  let both = (vecmax(low) gt both) * vecmax(low) + (vecmax(low) le both) * both
end
let both_rails_fraction = both / supply

* stage condition at stage 4, third true wave (equation 3.14 in Section 3.4 of the
* dissertation Asynchronous Wave Pipelines for Energy Efficient Gigahertz VLSI)
* R falls in every wave and X only in true ones, so this is R's fifth fall. X
* precharges only once R and its inputs (y3) are low, so its pullup is timed from
* the later of the two, and pullup_waits_for_r says which (1 for R).
meas tran in4r when v(y3)=$&half rise=3
meas tran in4f when v(y3)=$&half fall=3
meas tran x4f when v(x4.x)=$&half fall=3
meas tran x4r when v(x4.x)=$&half rise=3
meas tran r4f when v(x4.r)=$&half fall=5
meas tran y4r when v(y4)=$&half rise=3
meas tran y4f when v(y4)=$&half fall=3

let pullup_waits_for_r = r4f gt in4f
let pullup_start = pullup_waits_for_r * r4f + (1 - pullup_waits_for_r) * in4f
let pulldown_x_ps = (x4f - in4r) * 1e12
let rise_inv_ps = (y4r - x4f) * 1e12
let pullup_x_ps = (x4r - pullup_start) * 1e12
let fall_inv_ps = (y4f - x4r) * 1e12
let reset_after_input_ps = (r4f - in4f) * 1e12
let stage_margin_ps = pulldown_x_ps + rise_inv_ps - pullup_x_ps - fall_inv_ps

print latency_y_ps latency_yn_ps
print width1_y_ps width8_y_ps width1_yn_ps width8_yn_ps
print width_ratio_y width_ratio_yn
print both_rails_fraction
print pulldown_x_ps rise_inv_ps pullup_x_ps fall_inv_ps
print pullup_waits_for_r reset_after_input_ps
print stage_margin_ps
.endc
.end
