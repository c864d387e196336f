* pulse_edges: afkeep_pulse_1 with A edges of 0.3, 1 and 3 ns (10 to 90 %), at VPW of VDD and vpw_low (0.6 V)
* A comes from a behavioural source with linear ramps, 1.25 times the 10 to 90 % edge,
* and drives two generators, each of which drives A and B of an afkeep_and2dr_1 as in
* benches/pulse.sp. A is held at VDD for 1 ns between its ramps and stays low for
* 1 ns after each fall. The post script afkeep.studies.pulserange reads
* pulse_edges.data.

vdd vdd 0 {vdd}
vss vss 0 0
.param vpw_low=0.6
vlow vpw_low 0 {vpw_low}
vhigh vpw_high 0 {vdd}
vrail_n nrail 0 0

* as in benches/pulse_excess.sp, A has no breakpoints
.param ramp1={0.3n / 0.8} ramp2={1n / 0.8} ramp3={3n / 0.8} hold=1n rest=1n
.param start1=0.5n start2={start1 + 2 * ramp1 + hold + rest} start3={start2 + 2 * ramp2 + hold + rest}
.func ramp(start, length) {(uramp(time - start) - uramp(time - start - length)) / length}
.func window(start, length) {ramp(start, length) - ramp(start + length + hold, length)}
ba a 0 v = vdd * (window(start1, ramp1) + window(start2, ramp2) + window(start3, ramp3))

xlow a vpw_low y_low vdd vss afkeep_pulse_1
xlow_load y_low nrail y_low nrail z_low zn_low vdd vss afkeep_and2dr_1
cz_low z_low 0 5f
xhigh a vpw_high y_high vdd vss afkeep_pulse_1
xhigh_load y_high nrail y_high nrail z_high zn_high vdd vss afkeep_and2dr_1
cz_high z_high 0 5f

* the run ends 1 ns after the last fall of A
.control
tran 1p 17.25n 0 2p
set wr_singlescale
set wr_vecnames
wrdata pulse_edges.data v(vdd) v(a) v(y_low) v(y_high)
.endc
.end
