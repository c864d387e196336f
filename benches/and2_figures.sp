* and2_figures: input capacitance, energy per wave and leakage of afkeep_and2dr_1 beside sg13g2_and2_1
* Input capacitance is the charge that an ideal source delivers into one pin over a
* full ramp, divided by VDD, while every other input is low (for afkeep_and2dr_1 the
* idle state). Energy is the charge of the cell's own supply over one wave
* times VDD, with the input edge shaped as in chain8 and the load of a chain8 stage.
* Leakage is the current of the cell's own supply at the operating point, because
* the inner nodes of series stacks take microseconds to drain after a code is
* applied, far longer than a transient here can afford.

vdd vdd 0 {vdd}
vss vss 0 0

.param ramp=100p hold={2n-ramp}

* input capacitance: each pin rises at 1 ns and falls at 3 ns
* A pin that fires an output on its own has the charge of that switching in its
* figure too, and its fires_ figure is 1.
vcap_a cap_a 0 pulse(0 {vdd} 1n {ramp} {ramp} {hold} 10n)
vcap_an cap_an 0 pulse(0 {vdd} 1n {ramp} {ramp} {hold} 10n)
vcap_b cap_b 0 pulse(0 {vdd} 1n {ramp} {ramp} {hold} 10n)
vcap_bn cap_bn 0 pulse(0 {vdd} 1n {ramp} {ramp} {hold} 10n)
vcap_ka cap_ka 0 pulse(0 {vdd} 1n {ramp} {ramp} {hold} 10n)
vcap_kb cap_kb 0 pulse(0 {vdd} 1n {ramp} {ramp} {hold} 10n)
xcap_a cap_a vss vss vss ca_y ca_yn vdd vss afkeep_and2dr_1
xcap_an vss cap_an vss vss can_y can_yn vdd vss afkeep_and2dr_1
xcap_b vss vss cap_b vss cb_y cb_yn vdd vss afkeep_and2dr_1
xcap_bn vss vss vss cap_bn cbn_y cbn_yn vdd vss afkeep_and2dr_1
* pins: X A B VDD VSS
xcap_ka cka_x cap_ka vss vdd vss sg13g2_and2_1
xcap_kb ckb_x vss cap_kb vdd vss sg13g2_and2_1

* shaped waves as in chain8: true from 1 ns and false from 2 ns, one every 2 ns
.param edge=20p width=280p
vtrue st 0 pulse(0 {vdd} 1n {edge} {edge} {width} 2n)
vfalse sf 0 pulse(0 {vdd} 2n {edge} {edge} {width} 2n)

* energy of afkeep_and2dr_1, on its own supply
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

vdut vdut 0 {vdd}
xdut y0 yn0 y0 yn0 y1 yn1 vdut vss afkeep_and2dr_1
c1 y1 0 5f
cn1 yn1 0 5f
xload y1 yn1 y1 yn1 yl ynl vdd vss afkeep_and2dr_1
cl yl 0 5f
cnl ynl 0 5f

* energy of sg13g2_and2_1, on its own supply, driven and loaded as in kit_and2
xkit1 st kt1 vdd vss afkeep_inv_1
xkit2 kt1 ks0 vdd vss afkeep_inv_1
xkif1 sf kf1 vdd vss afkeep_inv_1
xkif2 kf1 ksn0 vdd vss afkeep_inv_1
xkshape1 ks0 ksn0 ks0 ksn0 kp1 kpn1 vdd vss afkeep_and2dr_1
ckp1 kp1 0 5f
ckpn1 kpn1 0 5f
xkshape2 kp1 kpn1 kp1 kpn1 kp2 kpn2 vdd vss afkeep_and2dr_1
ckp2 kp2 0 5f
ckpn2 kpn2 0 5f
xkshape3 kp2 kpn2 kp2 kpn2 ky0 kyn0 vdd vss afkeep_and2dr_1
cky0 ky0 0 5f
ckyn0 kyn0 0 5f

vkit vkit 0 {vdd}
xkit ky1 ky0 ky0 vkit vss sg13g2_and2_1
ck1 ky1 0 5f
xkload ky1 vss ky1 vss kyl kynl vdd vss afkeep_and2dr_1
ckl kyl 0 5f
cknl kynl 0 5f

* leakage: every input low, and each code (A, B) held
vheld held 0 {vdd}
vleak_idle vleak_idle 0 {vdd}
vleak_00 vleak_00 0 {vdd}
vleak_01 vleak_01 0 {vdd}
vleak_10 vleak_10 0 {vdd}
vleak_11 vleak_11 0 {vdd}
xleak_idle vss vss vss vss li_y li_yn vleak_idle vss afkeep_and2dr_1
xleak_00 vss held vss held l00_y l00_yn vleak_00 vss afkeep_and2dr_1
xleak_01 vss held held vss l01_y l01_yn vleak_01 vss afkeep_and2dr_1
xleak_10 held vss vss held l10_y l10_yn vleak_10 vss afkeep_and2dr_1
xleak_11 held vss held vss l11_y l11_yn vleak_11 vss afkeep_and2dr_1

vkleak vkleak 0 {vdd}
vkleak_01 vkleak_01 0 {vdd}
vkleak_10 vkleak_10 0 {vdd}
vkleak_11 vkleak_11 0 {vdd}
xkleak kl_x vss vss vkleak vss sg13g2_and2_1
xkleak_01 kl01_x vss held vkleak_01 vss sg13g2_and2_1
xkleak_10 kl10_x held vss vkleak_10 vss sg13g2_and2_1
xkleak_11 kl11_x held held vkleak_11 vss sg13g2_and2_1

* input capacitance of B in small signal, at eleven bias points of B
* The mean of the small-signal capacitance over the swing is the charge of a full
* ramp over VDD, which the transient measures.
vac_b ac_b 0 dc 0 ac 1
xac_b vss vss ac_b vss ac_y ac_yn vdd vss afkeep_and2dr_1

.control
op
let leak_idle_na = -i(vleak_idle) * 1e9
let leak_code_00_na = -i(vleak_00) * 1e9
let leak_code_01_na = -i(vleak_01) * 1e9
let leak_code_10_na = -i(vleak_10) * 1e9
let leak_code_11_na = -i(vleak_11) * 1e9
let kit_leak_na = -i(vkleak) * 1e9
let kit_leak_code_01_na = -i(vkleak_01) * 1e9
let kit_leak_code_10_na = -i(vkleak_10) * 1e9
let kit_leak_code_11_na = -i(vkleak_11) * 1e9
print leak_idle_na leak_code_00_na leak_code_01_na leak_code_10_na leak_code_11_na
print kit_leak_na kit_leak_code_01_na kit_leak_code_10_na kit_leak_code_11_na

tran 1p 8n 0 2p
let supply = vecmax(v(vdd))
let half = supply / 2

* charge into each pin over its rise and over its fall
meas tran a_rise integ i(vcap_a) from=1n to=3n
meas tran a_fall integ i(vcap_a) from=3n to=5n
meas tran an_rise integ i(vcap_an) from=1n to=3n
meas tran an_fall integ i(vcap_an) from=3n to=5n
meas tran b_rise integ i(vcap_b) from=1n to=3n
meas tran b_fall integ i(vcap_b) from=3n to=5n
meas tran bn_rise integ i(vcap_bn) from=1n to=3n
meas tran bn_fall integ i(vcap_bn) from=3n to=5n
meas tran ka_rise integ i(vcap_ka) from=1n to=3n
meas tran ka_fall integ i(vcap_ka) from=3n to=5n
meas tran kb_rise integ i(vcap_kb) from=1n to=3n
meas tran kb_fall integ i(vcap_kb) from=3n to=5n

let cap_a_rise_ff = -a_rise / supply * 1e15
let cap_a_fall_ff = a_fall / supply * 1e15
let cap_an_rise_ff = -an_rise / supply * 1e15
let cap_an_fall_ff = an_fall / supply * 1e15
let cap_b_rise_ff = -b_rise / supply * 1e15
let cap_b_fall_ff = b_fall / supply * 1e15
let cap_bn_rise_ff = -bn_rise / supply * 1e15
let cap_bn_fall_ff = bn_fall / supply * 1e15
let kit_cap_a_rise_ff = -ka_rise / supply * 1e15
let kit_cap_a_fall_ff = ka_fall / supply * 1e15
let kit_cap_b_rise_ff = -kb_rise / supply * 1e15
let kit_cap_b_fall_ff = kb_fall / supply * 1e15

* the figure of each pin is the larger of its rising and falling charge
let cap_a_ff = (cap_a_rise_ff gt cap_a_fall_ff) * cap_a_rise_ff + (cap_a_rise_ff le cap_a_fall_ff) * cap_a_fall_ff
let cap_an_ff = (cap_an_rise_ff gt cap_an_fall_ff) * cap_an_rise_ff + (cap_an_rise_ff le cap_an_fall_ff) * cap_an_fall_ff
let cap_b_ff = (cap_b_rise_ff gt cap_b_fall_ff) * cap_b_rise_ff + (cap_b_rise_ff le cap_b_fall_ff) * cap_b_fall_ff
let cap_bn_ff = (cap_bn_rise_ff gt cap_bn_fall_ff) * cap_bn_rise_ff + (cap_bn_rise_ff le cap_bn_fall_ff) * cap_bn_fall_ff
let kit_cap_a_ff = (kit_cap_a_rise_ff gt kit_cap_a_fall_ff) * kit_cap_a_rise_ff + (kit_cap_a_rise_ff le kit_cap_a_fall_ff) * kit_cap_a_fall_ff
let kit_cap_b_ff = (kit_cap_b_rise_ff gt kit_cap_b_fall_ff) * kit_cap_b_rise_ff + (kit_cap_b_rise_ff le kit_cap_b_fall_ff) * kit_cap_b_fall_ff

let cap_worst_ff = cap_a_ff
let cap_worst_ff = (cap_an_ff gt cap_worst_ff) * cap_an_ff + (cap_an_ff le cap_worst_ff) * cap_worst_ff
let cap_worst_ff = (cap_b_ff gt cap_worst_ff) * cap_b_ff + (cap_b_ff le cap_worst_ff) * cap_worst_ff
let cap_worst_ff = (cap_bn_ff gt cap_worst_ff) * cap_bn_ff + (cap_bn_ff le cap_worst_ff) * cap_worst_ff

* 1 where either output of the cell rose past VDD/2 while its pin was measured
let window = time lt 5n
let fires_a = vecmax(window * (v(ca_y) + v(ca_yn))) gt half
let fires_an = vecmax(window * (v(can_y) + v(can_yn))) gt half
let fires_b = vecmax(window * (v(cb_y) + v(cb_yn))) gt half
let fires_bn = vecmax(window * (v(cbn_y) + v(cbn_yn))) gt half

* energy over the third true wave (from 5 ns) and the third false wave (from 6 ns)
* Waves come every nanosecond, so a window of 1 ns that opens just before the input
* edge holds one whole wave with its output pulse and reset.
meas tran true_mid when v(y0)=$&half rise=3
meas tran false_mid when v(yn0)=$&half rise=3
meas tran kit_mid when v(ky0)=$&half rise=3
let true_start = true_mid - 100p
let true_end = true_start + 1n
let false_start = false_mid - 100p
let false_end = false_start + 1n
let kit_start = kit_mid - 100p
let kit_end = kit_start + 1n
meas tran true_charge integ i(vdut) from=$&true_start to=$&true_end
meas tran false_charge integ i(vdut) from=$&false_start to=$&false_end
meas tran kit_charge integ i(vkit) from=$&kit_start to=$&kit_end

let energy_wave_true_fj = -true_charge * supply * 1e15
let energy_wave_false_fj = -false_charge * supply * 1e15
let energy_wave_fj = (energy_wave_true_fj + energy_wave_false_fj) / 2
let kit_energy_fj = -kit_charge * supply * 1e15

print cap_a_rise_ff cap_a_fall_ff cap_an_rise_ff cap_an_fall_ff
print cap_b_rise_ff cap_b_fall_ff cap_bn_rise_ff cap_bn_fall_ff
print kit_cap_a_rise_ff kit_cap_a_fall_ff kit_cap_b_rise_ff kit_cap_b_fall_ff
print cap_a_ff cap_an_ff cap_b_ff cap_bn_ff cap_worst_ff kit_cap_a_ff kit_cap_b_ff
print fires_a fires_an fires_b fires_bn
print energy_wave_true_fj energy_wave_false_fj energy_wave_fj kit_energy_fj

* small-signal capacitance of B at 100 MHz, by the trapezoid rule over eleven points
* Each analysis opens a new plot, so the sum is carried in a shell variable.
set supply_volts = "$&supply"
set cap_b_transient = "$&cap_b_ff"
set ac_sum = 0
foreach fraction 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1
  let bias = $fraction * $supply_volts
  alter vac_b dc = $&bias
  ac lin 1 100meg 100meg
  let weight = 0.5 + 0.5 * ($fraction gt 0) * ($fraction lt 1)
  let total = $ac_sum + weight * -imag(i(vac_b)) / (2 * pi * real(frequency))
  set ac_sum = "$&total"
end
let cap_b_ac_ff = $ac_sum / 10 * 1e15
let cap_b_ac_over_transient = cap_b_ac_ff / $cap_b_transient
print cap_b_ac_ff cap_b_ac_over_transient
.endc
.end
