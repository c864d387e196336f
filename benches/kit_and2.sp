* kit_and2: the kit's sg13g2_and2_1 on chain8's shaped true pulse, into a chain8 stage load
* Both inputs take y0, the output of chain8's three shaping stages, and the output
* drives A and B of one afkeep_and2dr_1 plus 5 fF, as a chain8 stage does.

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

* pins: X A B VDD VSS
xkit y1 y0 y0 vdd vss sg13g2_and2_1
c1 y1 0 5f
xload y1 vss y1 vss yl ynl vdd vss afkeep_and2dr_1
cl yl 0 5f
cnl ynl 0 5f

.control
tran 1p 7n 0 2p
let supply = vecmax(v(vdd))
let half = supply / 2

* the third true wave (from 5 ns), as in chain8
meas tran y0r when v(y0)=$&half rise=3
meas tran y0f when v(y0)=$&half fall=3
meas tran y1r when v(y1)=$&half rise=3
meas tran y1f when v(y1)=$&half fall=3

let delay_rise_ps = (y1r - y0r) * 1e12
let delay_fall_ps = (y1f - y0f) * 1e12
let delay_ps = (delay_rise_ps + delay_fall_ps) / 2

print delay_rise_ps delay_fall_ps delay_ps
.endc
.end
