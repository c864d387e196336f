* pulse_range: afkeep_pulse_1 widths at seven VPW points, evenly spaced from 0.6 V to VDD
* The points fall on 0.6, 0.7 ... 1.1 V and VDD at tt, and on 0.6, 0.68 ... 1.0 V and VDD
* at ss. Each generator has its own pair of afkeep_inv_1 on A and drives A and B of an
* afkeep_and2dr_1, as in benches/pulse.sp. A rises at 0.5 ns and falls at 2.5 ns. The
* post script afkeep.studies.pulserange reads pulse_range.data.

vdd vdd 0 {vdd}
vss vss 0 0
vrail_n nrail 0 0
.param vpw_low=0.6 vpw_step={(vdd - vpw_low) / 6}
vpw1 vpw1 0 {vpw_low}
vpw2 vpw2 0 {vpw_low + 1 * vpw_step}
vpw3 vpw3 0 {vpw_low + 2 * vpw_step}
vpw4 vpw4 0 {vpw_low + 3 * vpw_step}
vpw5 vpw5 0 {vpw_low + 4 * vpw_step}
vpw6 vpw6 0 {vpw_low + 5 * vpw_step}
vpw7 vpw7 0 {vdd}

* as in benches/pulse_excess.sp, the source has no breakpoints
.param edge=20p
.func ramp(start) {(uramp(time - start) - uramp(time - start - edge)) / edge}
ba a0 0 v = vdd * (ramp(0.5n) - ramp(2.5n))

xi1_1 a0 an1 vdd vss afkeep_inv_1
xi1_2 an1 a1 vdd vss afkeep_inv_1
xp1 a1 vpw1 y1 vdd vss afkeep_pulse_1
xl1 y1 nrail y1 nrail z1 zn1 vdd vss afkeep_and2dr_1
cz1 z1 0 5f

xi2_1 a0 an2 vdd vss afkeep_inv_1
xi2_2 an2 a2 vdd vss afkeep_inv_1
xp2 a2 vpw2 y2 vdd vss afkeep_pulse_1
xl2 y2 nrail y2 nrail z2 zn2 vdd vss afkeep_and2dr_1
cz2 z2 0 5f

xi3_1 a0 an3 vdd vss afkeep_inv_1
xi3_2 an3 a3 vdd vss afkeep_inv_1
xp3 a3 vpw3 y3 vdd vss afkeep_pulse_1
xl3 y3 nrail y3 nrail z3 zn3 vdd vss afkeep_and2dr_1
cz3 z3 0 5f

xi4_1 a0 an4 vdd vss afkeep_inv_1
xi4_2 an4 a4 vdd vss afkeep_inv_1
xp4 a4 vpw4 y4 vdd vss afkeep_pulse_1
xl4 y4 nrail y4 nrail z4 zn4 vdd vss afkeep_and2dr_1
cz4 z4 0 5f

xi5_1 a0 an5 vdd vss afkeep_inv_1
xi5_2 an5 a5 vdd vss afkeep_inv_1
xp5 a5 vpw5 y5 vdd vss afkeep_pulse_1
xl5 y5 nrail y5 nrail z5 zn5 vdd vss afkeep_and2dr_1
cz5 z5 0 5f

xi6_1 a0 an6 vdd vss afkeep_inv_1
xi6_2 an6 a6 vdd vss afkeep_inv_1
xp6 a6 vpw6 y6 vdd vss afkeep_pulse_1
xl6 y6 nrail y6 nrail z6 zn6 vdd vss afkeep_and2dr_1
cz6 z6 0 5f

xi7_1 a0 an7 vdd vss afkeep_inv_1
xi7_2 an7 a7 vdd vss afkeep_inv_1
xp7 a7 vpw7 y7 vdd vss afkeep_pulse_1
xl7 y7 nrail y7 nrail z7 zn7 vdd vss afkeep_and2dr_1
cz7 z7 0 5f

.control
tran 1p 3n 0 2p
set wr_singlescale
set wr_vecnames
wrdata pulse_range.data v(vdd) v(vpw1) v(a1) v(y1) v(vpw2) v(a2) v(y2) v(vpw3) v(a3) v(y3) v(vpw4) v(a4) v(y4) v(vpw5) v(a5) v(y5) v(vpw6) v(a6) v(y6) v(vpw7) v(a7) v(y7)
.endc
.end
