* chain8_xor: eight afkeep_xor2dr_1 stages, one wave every 1.0 ns
* Each stage drives A and B of the next plus 5 fF on each rail, and a ninth cell loads
* stage 8. A chain of XORs fed from one stage carries a constant after stage 1, so the
* rails of B are crossed into stages 3 and 8 and those of A into stage 5. The codes
* (A, B) are then (1, 1) and (0, 0) in turn at stage 1, (0, 0) at stages 2 and 7,
* (0, 1) at 3 and 8, (1, 1) at 4 and 6 and (1, 0) at 5. Y fires at stages 3, 5 and 8
* and Y_N at 1, 2, 4, 6 and 7, in every wave.
* The delay of a stage runs from the 50 % rise of its input rails to that of its
* output rail (both inputs of a stage that fire are one net, so neither is later).
* latency_y_ps is the mean delay of stages 3, 5 and 8 and latency_yn_ps that of
* stages 1, 2, 4, 6 and 7, in the wave launched at 5 ns. The width ratio of a rail is
* its pulse width at the last stage that fires it over that at the first.
* Three stages of the same cell shape the source pulses before stage 1. Each passes
* the wave on A and takes B from a cell that fires its false rail in every wave.

vdd vdd 0 {vdd}
vss vss 0 0

.param edge=20p width=280p
vtrue st 0 pulse(0 {vdd} 1n {edge} {edge} {width} 2n)
vfalse sf 0 pulse(0 {vdd} 2n {edge} {edge} {width} 2n)
vevery se 0 pulse(0 {vdd} 1n {edge} {edge} {width} 1n)
xit1 st st1 vdd vss afkeep_inv_1
xit2 st1 s0 vdd vss afkeep_inv_1
xif1 sf sf1 vdd vss afkeep_inv_1
xif2 sf1 sn0 vdd vss afkeep_inv_1
xie1 se se1 vdd vss afkeep_inv_1
xie2 se1 sz0 vdd vss afkeep_inv_1

* pins: A A_N B B_N Y Y_N
xshape1 s0 sn0 vss sz0 p1 pn1 vdd vss afkeep_xor2dr_1
cp1 p1 0 5f
cpn1 pn1 0 5f
xzero1 s0 sn0 s0 sn0 z1 zn1 vdd vss afkeep_xor2dr_1
cz1 z1 0 5f
czn1 zn1 0 5f
xshape2 p1 pn1 z1 zn1 p2 pn2 vdd vss afkeep_xor2dr_1
cp2 p2 0 5f
cpn2 pn2 0 5f
xzero2 p1 pn1 p1 pn1 z2 zn2 vdd vss afkeep_xor2dr_1
cz2 z2 0 5f
czn2 zn2 0 5f
xshape3 p2 pn2 z2 zn2 y0 yn0 vdd vss afkeep_xor2dr_1
cy0 y0 0 5f
cyn0 yn0 0 5f

x1 y0 yn0 y0 yn0 y1 yn1 vdd vss afkeep_xor2dr_1
c1 y1 0 5f
cn1 yn1 0 5f
x2 y1 yn1 y1 yn1 y2 yn2 vdd vss afkeep_xor2dr_1
c2 y2 0 5f
cn2 yn2 0 5f
x3 y2 yn2 yn2 y2 y3 yn3 vdd vss afkeep_xor2dr_1
c3 y3 0 5f
cn3 yn3 0 5f
x4 y3 yn3 y3 yn3 y4 yn4 vdd vss afkeep_xor2dr_1
c4 y4 0 5f
cn4 yn4 0 5f
x5 yn4 y4 y4 yn4 y5 yn5 vdd vss afkeep_xor2dr_1
c5 y5 0 5f
cn5 yn5 0 5f
x6 y5 yn5 y5 yn5 y6 yn6 vdd vss afkeep_xor2dr_1
c6 y6 0 5f
cn6 yn6 0 5f
x7 y6 yn6 y6 yn6 y7 yn7 vdd vss afkeep_xor2dr_1
c7 y7 0 5f
cn7 yn7 0 5f
x8 y7 yn7 yn7 y7 y8 yn8 vdd vss afkeep_xor2dr_1
c8 y8 0 5f
cn8 yn8 0 5f
xload y8 yn8 y8 yn8 yl ynl vdd vss afkeep_xor2dr_1
cl yl 0 5f
cnl ynl 0 5f

.control
tran 1p 12n 0 2p
let supply = vecmax(v(vdd))
let half = supply / 2

* the wave launched at 5 ns: the third rise of y0 and the fifth pulse of every rail
* that fires in each wave
meas tran in1 when v(y0)=$&half rise=3
meas tran out1 when v(yn1)=$&half rise=5
meas tran end1 when v(yn1)=$&half fall=5
meas tran out2 when v(yn2)=$&half rise=5
meas tran out3 when v(y3)=$&half rise=5
meas tran end3 when v(y3)=$&half fall=5
meas tran out4 when v(yn4)=$&half rise=5
meas tran out5 when v(y5)=$&half rise=5
meas tran out6 when v(yn6)=$&half rise=5
meas tran out7 when v(yn7)=$&half rise=5
meas tran end7 when v(yn7)=$&half fall=5
meas tran out8 when v(y8)=$&half rise=5
meas tran end8 when v(y8)=$&half fall=5

let latency_y_ps = ((out3 - out2) + (out5 - out4) + (out8 - out7)) / 3 * 1e12
let latency_yn_ps = ((out1 - in1) + (out2 - out1) + (out4 - out3) + (out6 - out5) + (out7 - out6)) / 5 * 1e12
let width_first_y_ps = (end3 - out3) * 1e12
let width_last_y_ps = (end8 - out8) * 1e12
let width_first_yn_ps = (end1 - out1) * 1e12
let width_last_yn_ps = (end7 - out7) * 1e12
let width_ratio_y = width_last_y_ps / width_first_y_ps
let width_ratio_yn = width_last_yn_ps / width_first_yn_ps

* the highest level that both rails of one stage reach together, over the run
let both = 0
foreach stage 1 2 3 4 5 6 7 8
  let low = (v(y$stage) lt v(yn$stage)) * v(y$stage) + (v(y$stage) ge v(yn$stage)) * v(yn$stage)
  let both = (vecmax(low) gt both) * vecmax(low) + (vecmax(low) le both) * both
end
let both_rails_fraction = both / supply

* the highest level of a rail that must stay low, over the run
let quiet = 0
foreach rail y1 y2 yn3 y4 yn5 y6 y7 yn8
  let high = vecmax(v($rail))
  let quiet = (high gt quiet) * high + (high le quiet) * quiet
end
let quiet_rail_fraction = quiet / supply

* stage condition at stage 4, which fires X_N in every wave (equation 3.14 in
* Section 3.4 of the dissertation Asynchronous Wave Pipelines for Energy Efficient
* Gigahertz VLSI). X_N precharges only once R and its inputs (y3) are low, so its
* pullup is timed from the later of the two, and pullup_waits_for_r says which (1 for R).
meas tran in4r when v(y3)=$&half rise=5
meas tran in4f when v(y3)=$&half fall=5
meas tran xn4f when v(x4.x_n)=$&half fall=5
meas tran xn4r when v(x4.x_n)=$&half rise=5
meas tran r4f when v(x4.r)=$&half fall=5
meas tran yn4r when v(yn4)=$&half rise=5
meas tran yn4f when v(yn4)=$&half fall=5

let pullup_waits_for_r = r4f gt in4f
let pullup_start = pullup_waits_for_r * r4f + (1 - pullup_waits_for_r) * in4f
let pulldown_xn_ps = (xn4f - in4r) * 1e12
let rise_inv_ps = (yn4r - xn4f) * 1e12
let pullup_xn_ps = (xn4r - pullup_start) * 1e12
let fall_inv_ps = (yn4f - xn4r) * 1e12
let reset_after_input_ps = (r4f - in4f) * 1e12
let stage_margin_ps = pulldown_xn_ps + rise_inv_ps - pullup_xn_ps - fall_inv_ps

print latency_y_ps latency_yn_ps
print width_first_y_ps width_last_y_ps width_first_yn_ps width_last_yn_ps
print width_ratio_y width_ratio_yn
print both_rails_fraction quiet_rail_fraction
print pulldown_xn_ps rise_inv_ps pullup_xn_ps fall_inv_ps
print pullup_waits_for_r reset_after_input_ps
print stage_margin_ps
.endc
.end
