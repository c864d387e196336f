* pulse_launch: eight afkeep_and2dr_1 stages launched by afkeep_pulse_1, one wave every 1.0 ns
* Two generators feed stage 1, one for the true rail and one for the false rail,
* from A pulses 500 ps wide that rise at 1, 3, 5 ... ns (true) and 2, 4, 6 ... ns
* (false). Each stage drives A and B of the next plus 5 fF on each rail, and a
* ninth cell loads stage 8. The chain is run at VPW = VDD (h) and VPW = 0.6 V (l).

vdd vdd 0 {vdd}
vss vss 0 0
vpw_h vpw_h 0 {vdd}
vpw_l vpw_l 0 0.6

.param edge=20p width=500p
vtrue st 0 pulse(0 {vdd} 1n {edge} {edge} {width} 2n)
vfalse sf 0 pulse(0 {vdd} 2n {edge} {edge} {width} 2n)
xit1 st st1 vdd vss afkeep_inv_1
xit2 st1 sa vdd vss afkeep_inv_1
xif1 sf sf1 vdd vss afkeep_inv_1
xif2 sf1 sna vdd vss afkeep_inv_1

xpt_h sa vpw_h hy0 vdd vss afkeep_pulse_1
xpf_h sna vpw_h hyn0 vdd vss afkeep_pulse_1
xh1 hy0 hyn0 hy0 hyn0 hy1 hyn1 vdd vss afkeep_and2dr_1
ch1 hy1 0 5f
chn1 hyn1 0 5f
xh2 hy1 hyn1 hy1 hyn1 hy2 hyn2 vdd vss afkeep_and2dr_1
ch2 hy2 0 5f
chn2 hyn2 0 5f
xh3 hy2 hyn2 hy2 hyn2 hy3 hyn3 vdd vss afkeep_and2dr_1
ch3 hy3 0 5f
chn3 hyn3 0 5f
xh4 hy3 hyn3 hy3 hyn3 hy4 hyn4 vdd vss afkeep_and2dr_1
ch4 hy4 0 5f
chn4 hyn4 0 5f
xh5 hy4 hyn4 hy4 hyn4 hy5 hyn5 vdd vss afkeep_and2dr_1
ch5 hy5 0 5f
chn5 hyn5 0 5f
xh6 hy5 hyn5 hy5 hyn5 hy6 hyn6 vdd vss afkeep_and2dr_1
ch6 hy6 0 5f
chn6 hyn6 0 5f
xh7 hy6 hyn6 hy6 hyn6 hy7 hyn7 vdd vss afkeep_and2dr_1
ch7 hy7 0 5f
chn7 hyn7 0 5f
xh8 hy7 hyn7 hy7 hyn7 hy8 hyn8 vdd vss afkeep_and2dr_1
ch8 hy8 0 5f
chn8 hyn8 0 5f
xhload hy8 hyn8 hy8 hyn8 hy9 hyn9 vdd vss afkeep_and2dr_1
ch9 hy9 0 5f
chn9 hyn9 0 5f

xpt_l sa vpw_l ly0 vdd vss afkeep_pulse_1
xpf_l sna vpw_l lyn0 vdd vss afkeep_pulse_1
xl1 ly0 lyn0 ly0 lyn0 ly1 lyn1 vdd vss afkeep_and2dr_1
cl1 ly1 0 5f
cln1 lyn1 0 5f
xl2 ly1 lyn1 ly1 lyn1 ly2 lyn2 vdd vss afkeep_and2dr_1
cl2 ly2 0 5f
cln2 lyn2 0 5f
xl3 ly2 lyn2 ly2 lyn2 ly3 lyn3 vdd vss afkeep_and2dr_1
cl3 ly3 0 5f
cln3 lyn3 0 5f
xl4 ly3 lyn3 ly3 lyn3 ly4 lyn4 vdd vss afkeep_and2dr_1
cl4 ly4 0 5f
cln4 lyn4 0 5f
xl5 ly4 lyn4 ly4 lyn4 ly5 lyn5 vdd vss afkeep_and2dr_1
cl5 ly5 0 5f
cln5 lyn5 0 5f
xl6 ly5 lyn5 ly5 lyn5 ly6 lyn6 vdd vss afkeep_and2dr_1
cl6 ly6 0 5f
cln6 lyn6 0 5f
xl7 ly6 lyn6 ly6 lyn6 ly7 lyn7 vdd vss afkeep_and2dr_1
cl7 ly7 0 5f
cln7 lyn7 0 5f
xl8 ly7 lyn7 ly7 lyn7 ly8 lyn8 vdd vss afkeep_and2dr_1
cl8 ly8 0 5f
cln8 lyn8 0 5f
xlload ly8 lyn8 ly8 lyn8 ly9 lyn9 vdd vss afkeep_and2dr_1
cl9 ly9 0 5f
cln9 lyn9 0 5f

.control
tran 1p 11n 0 2p
let supply = vecmax(v(vdd))
let half = supply / 2

* the third true wave (from 5 ns) and the third false wave (from 6 ns)
meas tran hy1r when v(hy1)=$&half rise=3
meas tran hy1f when v(hy1)=$&half fall=3
meas tran hy8r when v(hy8)=$&half rise=3
meas tran hy8f when v(hy8)=$&half fall=3
meas tran hn1r when v(hyn1)=$&half rise=3
meas tran hn1f when v(hyn1)=$&half fall=3
meas tran hn8r when v(hyn8)=$&half rise=3
meas tran hn8f when v(hyn8)=$&half fall=3
meas tran ly1r when v(ly1)=$&half rise=3
meas tran ly1f when v(ly1)=$&half fall=3
meas tran ly8r when v(ly8)=$&half rise=3
meas tran ly8f when v(ly8)=$&half fall=3
meas tran ln1r when v(lyn1)=$&half rise=3
meas tran ln1f when v(lyn1)=$&half fall=3
meas tran ln8r when v(lyn8)=$&half rise=3
meas tran ln8f when v(lyn8)=$&half fall=3

let latency_y_high_ps = (hy8r - hy1r) / 7 * 1e12
let latency_yn_high_ps = (hn8r - hn1r) / 7 * 1e12
let width1_y_high_ps = (hy1f - hy1r) * 1e12
let width8_y_high_ps = (hy8f - hy8r) * 1e12
let width1_yn_high_ps = (hn1f - hn1r) * 1e12
let width8_yn_high_ps = (hn8f - hn8r) * 1e12
let width_ratio_y_high = width8_y_high_ps / width1_y_high_ps
let width_ratio_yn_high = width8_yn_high_ps / width1_yn_high_ps
print latency_y_high_ps latency_yn_high_ps
print width1_y_high_ps width8_y_high_ps width1_yn_high_ps width8_yn_high_ps
print width_ratio_y_high width_ratio_yn_high

let latency_y_low_ps = (ly8r - ly1r) / 7 * 1e12
let latency_yn_low_ps = (ln8r - ln1r) / 7 * 1e12
let width1_y_low_ps = (ly1f - ly1r) * 1e12
let width8_y_low_ps = (ly8f - ly8r) * 1e12
let width1_yn_low_ps = (ln1f - ln1r) * 1e12
let width8_yn_low_ps = (ln8f - ln8r) * 1e12
let width_ratio_y_low = width8_y_low_ps / width1_y_low_ps
let width_ratio_yn_low = width8_yn_low_ps / width1_yn_low_ps
print latency_y_low_ps latency_yn_low_ps
print width1_y_low_ps width8_y_low_ps width1_yn_low_ps width8_yn_low_ps
print width_ratio_y_low width_ratio_yn_low
.endc
.end
