* hold: afkeep_and2dr_1 holding each input code, and idle after one wave, for 20 us
* Each case is its own cell, loaded as a chain8 stage (A and B of a load cell plus
* 5 fF on each rail), and all cases run side by side in one transient. In an
* evaluation hold the code (A, B) arrives at 1 ns as levels, with A_N = not A and
* B_N = not B, and stays to the end. In an idle standby case one wave of that code
* starts at 1 ns, 300 ps from the start of the rise to the start of the fall, and
* every input stays low after it. Cases are named by the code as A then B.

vdd vdd 0 {vdd}
vss vss 0 0

* ideal sources, 20 ps edges
vlevel level 0 pwl(0 0 1n 0 1.02n {vdd})
vwave wave 0 pwl(0 0 1n 0 1.02n {vdd} 1.3n {vdd} 1.32n 0)

* pins: A A_N B B_N Y Y_N
xhold00 vss level vss level hold00_y hold00_yn vdd vss afkeep_and2dr_1
chold00y hold00_y 0 5f
chold00yn hold00_yn 0 5f
xloadhold00 hold00_y hold00_yn hold00_y hold00_yn loadhold00_y loadhold00_yn vdd vss afkeep_and2dr_1
cloadhold00y loadhold00_y 0 5f
cloadhold00yn loadhold00_yn 0 5f

xhold01 vss level level vss hold01_y hold01_yn vdd vss afkeep_and2dr_1
chold01y hold01_y 0 5f
chold01yn hold01_yn 0 5f
xloadhold01 hold01_y hold01_yn hold01_y hold01_yn loadhold01_y loadhold01_yn vdd vss afkeep_and2dr_1
cloadhold01y loadhold01_y 0 5f
cloadhold01yn loadhold01_yn 0 5f

xhold10 level vss vss level hold10_y hold10_yn vdd vss afkeep_and2dr_1
chold10y hold10_y 0 5f
chold10yn hold10_yn 0 5f
xloadhold10 hold10_y hold10_yn hold10_y hold10_yn loadhold10_y loadhold10_yn vdd vss afkeep_and2dr_1
cloadhold10y loadhold10_y 0 5f
cloadhold10yn loadhold10_yn 0 5f

xhold11 level vss level vss hold11_y hold11_yn vdd vss afkeep_and2dr_1
chold11y hold11_y 0 5f
chold11yn hold11_yn 0 5f
xloadhold11 hold11_y hold11_yn hold11_y hold11_yn loadhold11_y loadhold11_yn vdd vss afkeep_and2dr_1
cloadhold11y loadhold11_y 0 5f
cloadhold11yn loadhold11_yn 0 5f

xstandby00 vss wave vss wave standby00_y standby00_yn vdd vss afkeep_and2dr_1
cstandby00y standby00_y 0 5f
cstandby00yn standby00_yn 0 5f
xloadstandby00 standby00_y standby00_yn standby00_y standby00_yn loadstandby00_y loadstandby00_yn vdd vss afkeep_and2dr_1
cloadstandby00y loadstandby00_y 0 5f
cloadstandby00yn loadstandby00_yn 0 5f

xstandby01 vss wave wave vss standby01_y standby01_yn vdd vss afkeep_and2dr_1
cstandby01y standby01_y 0 5f
cstandby01yn standby01_yn 0 5f
xloadstandby01 standby01_y standby01_yn standby01_y standby01_yn loadstandby01_y loadstandby01_yn vdd vss afkeep_and2dr_1
cloadstandby01y loadstandby01_y 0 5f
cloadstandby01yn loadstandby01_yn 0 5f

xstandby10 wave vss vss wave standby10_y standby10_yn vdd vss afkeep_and2dr_1
cstandby10y standby10_y 0 5f
cstandby10yn standby10_yn 0 5f
xloadstandby10 standby10_y standby10_yn standby10_y standby10_yn loadstandby10_y loadstandby10_yn vdd vss afkeep_and2dr_1
cloadstandby10y loadstandby10_y 0 5f
cloadstandby10yn loadstandby10_yn 0 5f

xstandby11 wave vss wave vss standby11_y standby11_yn vdd vss afkeep_and2dr_1
cstandby11y standby11_y 0 5f
cstandby11yn standby11_yn 0 5f
xloadstandby11 standby11_y standby11_yn standby11_y standby11_yn loadstandby11_y loadstandby11_yn vdd vss afkeep_and2dr_1
cloadstandby11y loadstandby11_y 0 5f
cloadstandby11yn loadstandby11_yn 0 5f

.control
save vdd hold00_y hold00_yn xhold00.x xhold00.x_n hold01_y hold01_yn xhold01.x xhold01.x_n
+ hold10_y hold10_yn xhold10.x xhold10.x_n hold11_y hold11_yn xhold11.x xhold11.x_n
+ standby00_y standby00_yn xstandby00.x xstandby00.x_n standby01_y standby01_yn xstandby01.x xstandby01.x_n
+ standby10_y standby10_yn xstandby10.x xstandby10.x_n standby11_y standby11_yn xstandby11.x xstandby11.x_n

* the step is held to 10 ns at most, so the 20 us take at least 2,000 steps
tran 10n 20.001u 0 10n
let supply = vecmax(v(vdd))

* levels are judged from 5 ns, once the firing or the wave has settled
let inside = time ge 5n
let early = time lt 5n

* departure of each output, and of X and X_N, from the rail that it must hold, as a
* share of VDD. A hold of code 11 keeps X low and Y high, every other code keeps X_N
* low and Y_N high, and standby keeps both outputs low.
let hold_figures = vector(8)
let standby_figures = vector(8)
let waves = vector(4)
let index = 0
let wave = 0
foreach code 00 01 10 11
  let fired = 0
  if $code eq 11
    let fired = 1
  end

  let hold_{$code}_y_fraction = vecmax(inside * abs(v(hold{$code}_y) - fired * supply)) / supply
  let hold_{$code}_yn_fraction = vecmax(inside * abs(v(hold{$code}_yn) - (1 - fired) * supply)) / supply
  let hold_{$code}_x_fraction = vecmax(inside * abs(v(xhold{$code}.x) - (1 - fired) * supply)) / supply
  let hold_{$code}_xn_fraction = vecmax(inside * abs(v(xhold{$code}.x_n) - fired * supply)) / supply
  let standby_{$code}_y_fraction = vecmax(inside * abs(v(standby{$code}_y))) / supply
  let standby_{$code}_yn_fraction = vecmax(inside * abs(v(standby{$code}_yn))) / supply
  let standby_{$code}_x_fraction = vecmax(inside * abs(supply - v(xstandby{$code}.x))) / supply
  let standby_{$code}_xn_fraction = vecmax(inside * abs(supply - v(xstandby{$code}.x_n))) / supply
  print hold_{$code}_y_fraction hold_{$code}_yn_fraction hold_{$code}_x_fraction hold_{$code}_xn_fraction
  print standby_{$code}_y_fraction standby_{$code}_yn_fraction standby_{$code}_x_fraction standby_{$code}_xn_fraction

  let hold_figures[index] = hold_{$code}_y_fraction
  let standby_figures[index] = standby_{$code}_y_fraction
  let index = index + 1
  let hold_figures[index] = hold_{$code}_yn_fraction
  let standby_figures[index] = standby_{$code}_yn_fraction
  let index = index + 1

  * the standby wave must have fired its output, or the case is not idle after a wave
  let waves[wave] = vecmax(early * (fired * v(standby{$code}_y) + (1 - fired) * v(standby{$code}_yn))) / supply
  let wave = wave + 1
end

let hold_worst_fraction = vecmax(hold_figures)
let standby_worst_fraction = vecmax(standby_figures)
let standby_wave_fraction = vecmin(waves)
print hold_worst_fraction standby_worst_fraction standby_wave_fraction
.endc
.end
