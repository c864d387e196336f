* seq2: one afkeep_and2dr_1 through every ordered pair of input codes, one wave every 1.0 ns
* A and B come from two shaped sources like chain8's, each a pair of ideal pulses
* through two afkeep_inv_1 and three afkeep_and2dr_1 with tied inputs. Each source
* drives one input pair of the cell plus 5 fF on each rail. The cell drives A and B
* of a load cell plus 5 fF on each rail. Wave k starts at k ns, and the codes (A, B)
* of waves 1 to 17 are a de Bruijn sequence, so every ordered pair occurs once:
* 00 00 01 00 10 00 11 01 01 10 01 11 10 10 11 11 00

vdd vdd 0 {vdd}
vss vss 0 0

* ideal source pulses, 20 ps edges and 300 ps from the start of the rise to the start of the fall
vatrue atrue 0 pwl(0 0
+ 5n 0 5.02n {vdd} 5.3n {vdd} 5.32n 0
+ 7n 0 7.02n {vdd} 7.3n {vdd} 7.32n 0
+ 10n 0 10.02n {vdd} 10.3n {vdd} 10.32n 0
+ 12n 0 12.02n {vdd} 12.3n {vdd} 12.32n 0
+ 13n 0 13.02n {vdd} 13.3n {vdd} 13.32n 0
+ 14n 0 14.02n {vdd} 14.3n {vdd} 14.32n 0
+ 15n 0 15.02n {vdd} 15.3n {vdd} 15.32n 0
+ 16n 0 16.02n {vdd} 16.3n {vdd} 16.32n 0)
vafalse afalse 0 pwl(0 0
+ 1n 0 1.02n {vdd} 1.3n {vdd} 1.32n 0
+ 2n 0 2.02n {vdd} 2.3n {vdd} 2.32n 0
+ 3n 0 3.02n {vdd} 3.3n {vdd} 3.32n 0
+ 4n 0 4.02n {vdd} 4.3n {vdd} 4.32n 0
+ 6n 0 6.02n {vdd} 6.3n {vdd} 6.32n 0
+ 8n 0 8.02n {vdd} 8.3n {vdd} 8.32n 0
+ 9n 0 9.02n {vdd} 9.3n {vdd} 9.32n 0
+ 11n 0 11.02n {vdd} 11.3n {vdd} 11.32n 0
+ 17n 0 17.02n {vdd} 17.3n {vdd} 17.32n 0)
vbtrue btrue 0 pwl(0 0
+ 3n 0 3.02n {vdd} 3.3n {vdd} 3.32n 0
+ 7n 0 7.02n {vdd} 7.3n {vdd} 7.32n 0
+ 8n 0 8.02n {vdd} 8.3n {vdd} 8.32n 0
+ 9n 0 9.02n {vdd} 9.3n {vdd} 9.32n 0
+ 11n 0 11.02n {vdd} 11.3n {vdd} 11.32n 0
+ 12n 0 12.02n {vdd} 12.3n {vdd} 12.32n 0
+ 15n 0 15.02n {vdd} 15.3n {vdd} 15.32n 0
+ 16n 0 16.02n {vdd} 16.3n {vdd} 16.32n 0)
vbfalse bfalse 0 pwl(0 0
+ 1n 0 1.02n {vdd} 1.3n {vdd} 1.32n 0
+ 2n 0 2.02n {vdd} 2.3n {vdd} 2.32n 0
+ 4n 0 4.02n {vdd} 4.3n {vdd} 4.32n 0
+ 5n 0 5.02n {vdd} 5.3n {vdd} 5.32n 0
+ 6n 0 6.02n {vdd} 6.3n {vdd} 6.32n 0
+ 10n 0 10.02n {vdd} 10.3n {vdd} 10.32n 0
+ 13n 0 13.02n {vdd} 13.3n {vdd} 13.32n 0
+ 14n 0 14.02n {vdd} 14.3n {vdd} 14.32n 0
+ 17n 0 17.02n {vdd} 17.3n {vdd} 17.32n 0)

* shaping of A
xait1 atrue at1 vdd vss afkeep_inv_1
xait2 at1 as0 vdd vss afkeep_inv_1
xaif1 afalse af1 vdd vss afkeep_inv_1
xaif2 af1 asn0 vdd vss afkeep_inv_1
xashape1 as0 asn0 as0 asn0 ap1 apn1 vdd vss afkeep_and2dr_1
cap1 ap1 0 5f
capn1 apn1 0 5f
xashape2 ap1 apn1 ap1 apn1 ap2 apn2 vdd vss afkeep_and2dr_1
cap2 ap2 0 5f
capn2 apn2 0 5f
xashape3 ap2 apn2 ap2 apn2 a a_n vdd vss afkeep_and2dr_1
ca a 0 5f
can a_n 0 5f

* shaping of B
xbit1 btrue bt1 vdd vss afkeep_inv_1
xbit2 bt1 bs0 vdd vss afkeep_inv_1
xbif1 bfalse bf1 vdd vss afkeep_inv_1
xbif2 bf1 bsn0 vdd vss afkeep_inv_1
xbshape1 bs0 bsn0 bs0 bsn0 bp1 bpn1 vdd vss afkeep_and2dr_1
cbp1 bp1 0 5f
cbpn1 bpn1 0 5f
xbshape2 bp1 bpn1 bp1 bpn1 bp2 bpn2 vdd vss afkeep_and2dr_1
cbp2 bp2 0 5f
cbpn2 bpn2 0 5f
xbshape3 bp2 bpn2 bp2 bpn2 b b_n vdd vss afkeep_and2dr_1
cb b 0 5f
cbn b_n 0 5f

* cell under test and its load
xdut a a_n b b_n y y_n vdd vss afkeep_and2dr_1
cy y 0 5f
cyn y_n 0 5f
xload y y_n y y_n yl ynl vdd vss afkeep_and2dr_1
cl yl 0 5f
cnl ynl 0 5f

.control
tran 1p 19n 0 2p
let supply = vecmax(v(vdd))
let half = supply / 2

* either rail of each input pair, and A & B of each wave
let a_valid = (v(a) gt v(a_n)) * v(a) + (v(a) le v(a_n)) * v(a_n)
let b_valid = (v(b) gt v(b_n)) * v(b) + (v(b) le v(b_n)) * v(b_n)
compose fires values 0 0 0 0 0 0 1 0 0 0 0 1 0 0 1 1 0

* wave k (index k - 1) starts when its first input reaches VDD/2 and is complete
* when its second does. Its window runs to the start of the next wave.
let starts = vector(18)
let completes = vector(17)
let wave = 0
repeat 17
  let count = wave + 1
  meas tran a_rise when a_valid=$&half rise=$&count
  meas tran b_rise when b_valid=$&half rise=$&count
  let starts[wave] = (a_rise lt b_rise) * a_rise + (a_rise ge b_rise) * b_rise
  let completes[wave] = (a_rise gt b_rise) * a_rise + (a_rise le b_rise) * b_rise
  let wave = wave + 1
end
let starts[17] = vecmax(time)

* the rail that must stay quiet, highest level within each wave's window
let quiet = 0
let wave = 0
repeat 17
  let fire = fires[wave]
  let next = wave + 1
  let inside = (time ge starts[wave]) * (time lt starts[next])
  let level = vecmax(inside * (fire * v(y_n) + (1 - fire) * v(y)))
  let quiet = (level gt quiet) * level + (level le quiet) * quiet
  let wave = wave + 1
end
let quiet_fraction = quiet / supply

* latency from the completed input code to the firing output, named by the pair of codes
let wave = 1
foreach name latency_00_00_ps latency_00_01_ps latency_01_00_ps latency_00_10_ps latency_10_00_ps latency_00_11_ps latency_11_01_ps latency_01_01_ps latency_01_10_ps latency_10_01_ps latency_01_11_ps latency_11_10_ps latency_10_10_ps latency_10_11_ps latency_11_11_ps latency_11_00_ps
  let fire = fires[wave]
  let start = starts[wave]
  let complete = completes[wave]
  let output = fire * v(y) + (1 - fire) * v(y_n)
  meas tran out_rise when output=$&half rise=1 td=$&start
  let $name = (out_rise - complete) * 1e12
  print $name
  let wave = wave + 1
end

print quiet_fraction
.endc
.end
