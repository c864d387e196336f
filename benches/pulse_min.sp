* pulse_min: afkeep_pulse_1 with A high for min_a_width and 30 % less, and a search for the narrowest A that fires the next gate fully
* A comes from a behavioural source with linear 25 ps ramps, so its width at VDD/2 is
* the one set. VPW is at VDD, where the pulse of the generator is narrowest. Y drives
* A and B of an afkeep_and2dr_1 as in benches/pulse.sp. The first two runs (A high for
* min_a_width, then 0.7 min_a_width) go to pulse_min.data, and the search steps A from
* 50 ps to 350 ps in 61 steps of 5 ps into pulse_search.data. The post script
* afkeep.studies.pulserange reads both.

vdd vdd 0 {vdd}
vss vss 0 0
vhigh vpw 0 {vdd}
vrail_n nrail 0 0

* MIN_A_WIDTH of afkeep/cells/pulse.py, held equal by tests/test_pulserange.py
.param min_a_width=230p

* as in benches/pulse_excess.sp, A has no breakpoints
.param edge=25p a_scale=1 a_fixed=0
.param a_width={a_scale * min_a_width + a_fixed}
.func ramp(start) {(uramp(time - start) - uramp(time - start - edge)) / edge}
ba a 0 v = vdd * (ramp(0.3n) - ramp(0.3n + a_width))

xp a vpw y vdd vss afkeep_pulse_1
xl y nrail y nrail z zn vdd vss afkeep_and2dr_1
cz z 0 5f

.control
let step = 0
set wr_singlescale
set wr_vecnames
set appendwrite

tran 1p 1.5n 0 2p
wrdata pulse_min.data v(vdd) v(a) v(y) v(z)
alterparam a_scale = 0.7
reset
tran 1p 1.5n 0 2p
wrdata pulse_min.data v(vdd) v(a) v(y) v(z)

* search
alterparam a_scale = 0
while step < 61
  let width = 50e-12 + step * 5e-12
  alterparam a_fixed = $&width
  reset
  tran 1p 1.5n 0 2p
  wrdata pulse_search.data v(vdd) v(a) v(y) v(z)
  let step = step + 1
end
.endc
.end
