* pulse_excess: afkeep_pulse_1 with short and long A at 1.0 ns and 0.7 ns spacing, at VPW of 0 V, vpw_low (0.6 V) and VDD
* A comes from a behavioural source with linear 25 ps ramps, so its width at VDD/2 is
* the one named, and drives three generators, each of which drives A and B of an
* afkeep_and2dr_1 as in benches/pulse.sp. The seven trains, 1 ns apart, are
* three rises each of A high for min_a_width, 200 ps and 500 ps, first every 1.0 ns and
* then every 0.7 ns, and last two rises of A high for 5 ns, 5.5 ns apart. The post
* script afkeep.studies.pulserange reads pulse_excess.data.

vdd vdd 0 {vdd}
vss vss 0 0
.param vpw_low=0.6
vlow vpw_low 0 {vpw_low}
vhigh vpw_high 0 {vdd}
voff vpw_off 0 0
vrail_n nrail 0 0

* MIN_A_WIDTH of afkeep/cells/pulse.py, held equal by tests/test_pulserange.py
.param min_a_width=230p

* a pwl source with these corners stops ngspice at one of its breakpoints with a time
* step too small, so A has no breakpoints
.param edge=25p
.func ramp(start) {(uramp(time - start) - uramp(time - start - edge)) / edge}
.func window(start, width) {ramp(start) - ramp(start + width)}
ba a 0 v = vdd * (
+ window(0.5n, min_a_width) + window(1.5n, min_a_width) + window(2.5n, min_a_width) +
+ window(4.5n, 200p) + window(5.5n, 200p) + window(6.5n, 200p) +
+ window(8.5n, 500p) + window(9.5n, 500p) + window(10.5n, 500p) +
+ window(12.5n, min_a_width) + window(13.2n, min_a_width) + window(13.9n, min_a_width) +
+ window(15.6n, 200p) + window(16.3n, 200p) + window(17.0n, 200p) +
+ window(18.7n, 500p) + window(19.4n, 500p) + window(20.1n, 500p) +
+ window(21.8n, 5n) + window(27.3n, 5n))

xlow a vpw_low y_low vdd vss afkeep_pulse_1
xlow_load y_low nrail y_low nrail z_low zn_low vdd vss afkeep_and2dr_1
cz_low z_low 0 5f
xhigh a vpw_high y_high vdd vss afkeep_pulse_1
xhigh_load y_high nrail y_high nrail z_high zn_high vdd vss afkeep_and2dr_1
cz_high z_high 0 5f
xoff a vpw_off y_off vdd vss afkeep_pulse_1
xoff_load y_off nrail y_off nrail z_off zn_off vdd vss afkeep_and2dr_1
cz_off z_off 0 5f

.control
tran 1p 33n 0 2p
set wr_singlescale
set wr_vecnames
wrdata pulse_excess.data v(vdd) v(a) v(y_off) v(y_low) v(y_high)
.endc
.end
