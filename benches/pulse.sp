* pulse: afkeep_pulse_1 with A held high for 5 ns, at VPW of vpw_low (0.6 V), VDD and 0 V
* Each generator drives A and B of an afkeep_and2dr_1, whose false rails are low,
* as stage 1 of a wave. A rises at 1 ns and falls at 6 ns. The post script
* afkeep.studies.pulsefigures reads the waveforms that wrdata leaves in pulse.data.

vdd vdd 0 {vdd}
vss vss 0 0
.param vpw_low=0.6
vlow vpw_low 0 {vpw_low}
vhigh vpw_high 0 {vdd}
voff vpw_off 0 0
vrail_n nrail 0 0

.param edge=20p
va a0 0 pwl(0 0 1n 0 {1n + edge} {vdd} 6n {vdd} {6n + edge} 0)
xi1 a0 a1 vdd vss afkeep_inv_1
xi2 a1 a vdd vss afkeep_inv_1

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
tran 1p 9n 0 2p
set wr_singlescale
set wr_vecnames
wrdata pulse.data v(vdd) v(a) v(y_low) v(z_low) v(y_high) v(z_high) v(y_off) v(z_off)
.endc
.end
