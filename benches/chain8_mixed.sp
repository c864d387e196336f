* chain8_mixed: eight afkeep_and2dr_1 stages whose rails cross, one wave every 1.0 ns
* Stage 1 is driven as in chain8. Each later stage takes A and B from opposite rails
* of the stage before, so it sees a false wave in every wave, with the code (A, B) =
* (1, 0) at stages 3, 5 and 7 and (0, 1) at stages 4, 6 and 8. Stage 2 sees (1, 0) in
* the true waves of the source and (0, 1) in its false waves. Each stage drives two
* inputs of the next plus 5 fF on each rail, and a ninth cell loads stage 8.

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

* pins: A A_N B B_N. Into an even stage A = Y, B = Y_N; into an odd stage A = Y_N, B = Y.
x1 y0 yn0 y0 yn0 y1 yn1 vdd vss afkeep_and2dr_1
c1 y1 0 5f
cn1 yn1 0 5f
x2 y1 yn1 yn1 y1 y2 yn2 vdd vss afkeep_and2dr_1
c2 y2 0 5f
cn2 yn2 0 5f
x3 yn2 y2 y2 yn2 y3 yn3 vdd vss afkeep_and2dr_1
c3 y3 0 5f
cn3 yn3 0 5f
x4 y3 yn3 yn3 y3 y4 yn4 vdd vss afkeep_and2dr_1
c4 y4 0 5f
cn4 yn4 0 5f
x5 yn4 y4 y4 yn4 y5 yn5 vdd vss afkeep_and2dr_1
c5 y5 0 5f
cn5 yn5 0 5f
x6 y5 yn5 yn5 y5 y6 yn6 vdd vss afkeep_and2dr_1
c6 y6 0 5f
cn6 yn6 0 5f
x7 yn6 y6 y6 yn6 y7 yn7 vdd vss afkeep_and2dr_1
c7 y7 0 5f
cn7 yn7 0 5f
x8 y7 yn7 yn7 y7 y8 yn8 vdd vss afkeep_and2dr_1
c8 y8 0 5f
cn8 yn8 0 5f
xload yn8 y8 y8 yn8 yl ynl vdd vss afkeep_and2dr_1
cl yl 0 5f
cnl ynl 0 5f

.control
tran 1p 11n 0 2p
let supply = vecmax(v(vdd))
let half = supply / 2

* the third false wave of the source (from 6 ns), which is stage 1's third false wave
* but the sixth wave through stage 8
meas tran n1r when v(yn1)=$&half rise=3
meas tran n1f when v(yn1)=$&half fall=3
meas tran n8r when v(yn8)=$&half rise=6
meas tran n8f when v(yn8)=$&half fall=6

let latency_yn_ps = (n8r - n1r) / 7 * 1e12
let width1_yn_ps = (n1f - n1r) * 1e12
let width8_yn_ps = (n8f - n8r) * 1e12
let width_ratio_yn = width8_yn_ps / width1_yn_ps

* the highest level that both rails of one stage reach together, over the run
let both = 0
foreach stage 1 2 3 4 5 6 7 8
  let low = (v(y$stage) lt v(yn$stage)) * v(y$stage) + (v(y$stage) ge v(yn$stage)) * v(yn$stage)
  let both = (vecmax(low) gt both) * vecmax(low) + (vecmax(low) le both) * both
end
let both_rails_fraction = both / supply

* the highest level of a true rail that must stay low, over the run
let quiet = 0
foreach stage 2 3 4 5 6 7 8
  let high = vecmax(v(y$stage))
  let quiet = (high gt quiet) * high + (high le quiet) * quiet
end
let true_rail_fraction = quiet / supply

print latency_yn_ps
print width1_yn_ps width8_yn_ps width_ratio_yn
print both_rails_fraction true_rail_fraction
.endc
.end
