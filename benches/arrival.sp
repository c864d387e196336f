* arrival: afkeep_and2dr_1 from the spacer with either input late, one wave every 2.0 ns
* Waves at 2 and 4 ns (codes (A, B) = 11 and 00) fire every source once, because the
* first wave of a source after the operating point comes about 11 ps late at tt. The
* 28 measured waves follow at 6, 8 ... 60 ns, each from every rail low, seven for
* each of the codes 00, 01, 10 and 11 in this order: both rails together, A late by
* 30, 60 and 100 ps, then B late by 30, 60 and 100 ps. The post script
* afkeep.studies.arrival reads the waveforms that wrdata leaves in arrival.data.
*
* Each rail has a shaped source of its own (two afkeep_inv_1 and three
* afkeep_and2dr_1 with tied inputs that fire only their true rail), because the true
* and false rails of one source differ in latency by 10 ps at tt and 22 ps at ss.
* Each source drives one input of the cell and the other input of a mate cell, whose
* A and B are the cell's B and A, plus 5 fF on each rail. Every source thus carries
* an A and a B input as a chain8 stage does, and the heavier B inputs do not slow
* the B rails alone. The cell drives A and B of a load cell plus 5 fF on each rail.

vdd vdd 0 {vdd}
vss vss 0 0

* ideal source pulses, 20 ps edges and 300 ps from the start of the rise to the start of the fall
vsa sa 0 pwl(0 0
+ 2n 0 2.02n {vdd} 2.3n {vdd} 2.32n 0
+ 34n 0 34.02n {vdd} 34.3n {vdd} 34.32n 0
+ 36.03n 0 36.05n {vdd} 36.33n {vdd} 36.35n 0
+ 38.06n 0 38.08n {vdd} 38.36n {vdd} 38.38n 0
+ 40.1n 0 40.12n {vdd} 40.4n {vdd} 40.42n 0
+ 42n 0 42.02n {vdd} 42.3n {vdd} 42.32n 0
+ 44n 0 44.02n {vdd} 44.3n {vdd} 44.32n 0
+ 46n 0 46.02n {vdd} 46.3n {vdd} 46.32n 0
+ 48n 0 48.02n {vdd} 48.3n {vdd} 48.32n 0
+ 50.03n 0 50.05n {vdd} 50.33n {vdd} 50.35n 0
+ 52.06n 0 52.08n {vdd} 52.36n {vdd} 52.38n 0
+ 54.1n 0 54.12n {vdd} 54.4n {vdd} 54.42n 0
+ 56n 0 56.02n {vdd} 56.3n {vdd} 56.32n 0
+ 58n 0 58.02n {vdd} 58.3n {vdd} 58.32n 0
+ 60n 0 60.02n {vdd} 60.3n {vdd} 60.32n 0)
vsan san 0 pwl(0 0
+ 4n 0 4.02n {vdd} 4.3n {vdd} 4.32n 0
+ 6n 0 6.02n {vdd} 6.3n {vdd} 6.32n 0
+ 8.03n 0 8.05n {vdd} 8.33n {vdd} 8.35n 0
+ 10.06n 0 10.08n {vdd} 10.36n {vdd} 10.38n 0
+ 12.1n 0 12.12n {vdd} 12.4n {vdd} 12.42n 0
+ 14n 0 14.02n {vdd} 14.3n {vdd} 14.32n 0
+ 16n 0 16.02n {vdd} 16.3n {vdd} 16.32n 0
+ 18n 0 18.02n {vdd} 18.3n {vdd} 18.32n 0
+ 20n 0 20.02n {vdd} 20.3n {vdd} 20.32n 0
+ 22.03n 0 22.05n {vdd} 22.33n {vdd} 22.35n 0
+ 24.06n 0 24.08n {vdd} 24.36n {vdd} 24.38n 0
+ 26.1n 0 26.12n {vdd} 26.4n {vdd} 26.42n 0
+ 28n 0 28.02n {vdd} 28.3n {vdd} 28.32n 0
+ 30n 0 30.02n {vdd} 30.3n {vdd} 30.32n 0
+ 32n 0 32.02n {vdd} 32.3n {vdd} 32.32n 0)
vsb sb 0 pwl(0 0
+ 2n 0 2.02n {vdd} 2.3n {vdd} 2.32n 0
+ 20n 0 20.02n {vdd} 20.3n {vdd} 20.32n 0
+ 22n 0 22.02n {vdd} 22.3n {vdd} 22.32n 0
+ 24n 0 24.02n {vdd} 24.3n {vdd} 24.32n 0
+ 26n 0 26.02n {vdd} 26.3n {vdd} 26.32n 0
+ 28.03n 0 28.05n {vdd} 28.33n {vdd} 28.35n 0
+ 30.06n 0 30.08n {vdd} 30.36n {vdd} 30.38n 0
+ 32.1n 0 32.12n {vdd} 32.4n {vdd} 32.42n 0
+ 48n 0 48.02n {vdd} 48.3n {vdd} 48.32n 0
+ 50n 0 50.02n {vdd} 50.3n {vdd} 50.32n 0
+ 52n 0 52.02n {vdd} 52.3n {vdd} 52.32n 0
+ 54n 0 54.02n {vdd} 54.3n {vdd} 54.32n 0
+ 56.03n 0 56.05n {vdd} 56.33n {vdd} 56.35n 0
+ 58.06n 0 58.08n {vdd} 58.36n {vdd} 58.38n 0
+ 60.1n 0 60.12n {vdd} 60.4n {vdd} 60.42n 0)
vsbn sbn 0 pwl(0 0
+ 4n 0 4.02n {vdd} 4.3n {vdd} 4.32n 0
+ 6n 0 6.02n {vdd} 6.3n {vdd} 6.32n 0
+ 8n 0 8.02n {vdd} 8.3n {vdd} 8.32n 0
+ 10n 0 10.02n {vdd} 10.3n {vdd} 10.32n 0
+ 12n 0 12.02n {vdd} 12.3n {vdd} 12.32n 0
+ 14.03n 0 14.05n {vdd} 14.33n {vdd} 14.35n 0
+ 16.06n 0 16.08n {vdd} 16.36n {vdd} 16.38n 0
+ 18.1n 0 18.12n {vdd} 18.4n {vdd} 18.42n 0
+ 34n 0 34.02n {vdd} 34.3n {vdd} 34.32n 0
+ 36n 0 36.02n {vdd} 36.3n {vdd} 36.32n 0
+ 38n 0 38.02n {vdd} 38.3n {vdd} 38.32n 0
+ 40n 0 40.02n {vdd} 40.3n {vdd} 40.32n 0
+ 42.03n 0 42.05n {vdd} 42.33n {vdd} 42.35n 0
+ 44.06n 0 44.08n {vdd} 44.36n {vdd} 44.38n 0
+ 46.1n 0 46.12n {vdd} 46.4n {vdd} 46.42n 0)

* shaping of A
xai1 sa ai1 vdd vss afkeep_inv_1
xai2 ai1 a0 vdd vss afkeep_inv_1
xashape1 a0 vss a0 vss ap1 apn1 vdd vss afkeep_and2dr_1
cap1 ap1 0 5f
capn1 apn1 0 5f
xashape2 ap1 apn1 ap1 apn1 ap2 apn2 vdd vss afkeep_and2dr_1
cap2 ap2 0 5f
capn2 apn2 0 5f
xashape3 ap2 apn2 ap2 apn2 a aidle vdd vss afkeep_and2dr_1
ca a 0 5f
caidle aidle 0 5f

* shaping of A_N
xani1 san ani1 vdd vss afkeep_inv_1
xani2 ani1 an0 vdd vss afkeep_inv_1
xanshape1 an0 vss an0 vss anp1 anpn1 vdd vss afkeep_and2dr_1
canp1 anp1 0 5f
canpn1 anpn1 0 5f
xanshape2 anp1 anpn1 anp1 anpn1 anp2 anpn2 vdd vss afkeep_and2dr_1
canp2 anp2 0 5f
canpn2 anpn2 0 5f
xanshape3 anp2 anpn2 anp2 anpn2 a_n anidle vdd vss afkeep_and2dr_1
can a_n 0 5f
canidle anidle 0 5f

* shaping of B
xbi1 sb bi1 vdd vss afkeep_inv_1
xbi2 bi1 b0 vdd vss afkeep_inv_1
xbshape1 b0 vss b0 vss bp1 bpn1 vdd vss afkeep_and2dr_1
cbp1 bp1 0 5f
cbpn1 bpn1 0 5f
xbshape2 bp1 bpn1 bp1 bpn1 bp2 bpn2 vdd vss afkeep_and2dr_1
cbp2 bp2 0 5f
cbpn2 bpn2 0 5f
xbshape3 bp2 bpn2 bp2 bpn2 b bidle vdd vss afkeep_and2dr_1
cb b 0 5f
cbidle bidle 0 5f

* shaping of B_N
xbni1 sbn bni1 vdd vss afkeep_inv_1
xbni2 bni1 bn0 vdd vss afkeep_inv_1
xbnshape1 bn0 vss bn0 vss bnp1 bnpn1 vdd vss afkeep_and2dr_1
cbnp1 bnp1 0 5f
cbnpn1 bnpn1 0 5f
xbnshape2 bnp1 bnpn1 bnp1 bnpn1 bnp2 bnpn2 vdd vss afkeep_and2dr_1
cbnp2 bnp2 0 5f
cbnpn2 bnpn2 0 5f
xbnshape3 bnp2 bnpn2 bnp2 bnpn2 b_n bnidle vdd vss afkeep_and2dr_1
cbn b_n 0 5f
cbnidle bnidle 0 5f

* cell under test, its load and its mate
xdut a a_n b b_n y y_n vdd vss afkeep_and2dr_1
cy y 0 5f
cyn y_n 0 5f
xload y y_n y y_n yl ynl vdd vss afkeep_and2dr_1
cl yl 0 5f
cnl ynl 0 5f
xmate b b_n a a_n ym ymn vdd vss afkeep_and2dr_1
cm ym 0 5f
cmn ymn 0 5f

.control
set num_threads=1
tran 1p 64n 0 2p
set wr_singlescale
set wr_vecnames
set numdgt=10
wrdata arrival.data v(vdd) v(a) v(a_n) v(b) v(b_n) v(y) v(y_n)
.endc
.end
