# Sizing of afkeep_pulse_1

The redesigned generator (commit 0187b6a) keeps the topology of the landed cell: Y
is the NAND of A and the feedback node F, inverted, F is reset by MPR while A is
low, falls through the bias device MNW and the series device MND once Y is high,
and is held low by MNK and MNKA until A falls. Two things changed besides the
sizes. MNW now sits beside F and MND beside VSS, and MND, MNW, MNY and MPY have
more than one finger. The cell grew from 15 to 18 sites (39.3 to 47.2 um2), and A
from 1.65 to 3.85 um of gate.

All but one of the aims were met on the extracted netlist. The width ratio between
VPW = 0.6 V and VDD is 1.487 at tt but 1.312 at ss, against the specification's 1.4.
No set of sizes reached 1.4 at ss while keeping the `pulse_launch` width rows of
`signoff/pulse.limits.toml` (0.9 to 1.1) at tt. The section on the ratio at ss
gives the reason and the sets tried.

## Runs

Three kinds of run gave the figures below.

* S (schematic study). ngspice decks written for this study and not kept in the
  repository. They ran at tt, ss, fs and ff (1.32 V, -40 C). The cell is the
  circuit description with the kit's models (one thread, `osdi` of the kit's `psp103`), `pre_layout=0`, and the 20 wiring
  capacitances that Magic extracted from the landed cell. A drives the cell through
  two extracted `afkeep_inv_1`, and Y drives A and B of an extracted
  `afkeep_and2dr_1` with 5 fF on its output, as in `benches/pulse.sp`. Launch
  figures use the body of `benches/pulse_launch.sp`. Excess, minimum-width and
  edge runs drive A straight from a source with 25 ps ramps, as the decks of
  branch h18/pbench do. With the landed sizes these decks gave 269.3 and 308.7 ps
  at tt and 498.2 and 542.8 ps at ss, against 269.5, 309.8, 493.7 and 538.6 ps
  after extraction (the former `runs/pulse_widths.md`).
* X (rescaled extraction). The netlist that `signoff sim` extracted from a layout
  L, with the width and drain and source areas of chosen transistors scaled and the
  wiring left as it is, in the decks of S. On layout L1 this gave 200.7 ps at tt
  and VDD where `signoff sim` gave 203.4 ps (the bench loads A with three
  generators, the S decks with eight).
* L (layout). `afkeep/cells/pulse.py` at commit 078cc61 with the sizes listed,
  built with `taskset -c 2-7 make views` and checked with `taskset -c 2-7 signoff
  run signoff/afkeep.toml --only drc,abutment,lvs,pex,lef,original`, then
  `taskset -c 2-7 signoff sim signoff/afkeep.toml pulse --corner tt --at
  vpw_low=0.6,0.7,0.8,0.9,1.0,1.1,1.2` (and the same at ss up to 1.08 V) and
  `signoff sim signoff/afkeep.toml pulse_launch --corner tt|ss`. L3 is commit
  ada3f60 and L4 commit 0187b6a, whose runs are listed in `runs/pulse_widths.md`.

## Sets tried

Widths are at VDD and at VPW = 0.6 V, in ps. Devices not named keep the size of the
row above, starting from the landed cell (MNA 0.6, MNF 0.6, MPA 0.4, MPF 0.15,
MNY 0.74, MPY 1.6, MPR 0.5, MND 0.15, MNW 2.2, MNK 0.15, MNKA 0.15, MND beside F).

| Set | Sizes (um) | Run | tt | ss | Finding |
|---|---|---|---|---|---|
| landed | as above | S | 269.3 / 308.7 (1.15) | 498.2 / 542.8 (1.09) | MND limits the pulldown of F above 0.8 V |
| review | MNW 1.0, MND 0.6 | S | 248.9 / 428.1 (1.72) | 454.2 / 657.8 (1.45) | range met, width too large; F to N through MPF 0.15 takes 115 ps at tt |
| grid A | MPA 0.8, MNY 1.1, MPF 0.3 to 0.8, MND 0.3 to 1.0, MNW 0.5 to 2.0 (36 sets) | S | e.g. MPF 0.8, MND 0.3, MNW 1.2: 159 / 265 (1.67) | 269 / 393 (1.46) | MPF sets the fixed part; ratio at ss always below that at tt |
| skew | MPY 1.6 to 3.2, MNY 1.1 to 2.0, MPA 0.8 to 1.4, MNA 0.6 to 1.1, MNF 0.6 or 1.1 (32 sets), VPW = 0 | S | | | A to Y delays of rise and fall; MPY 2.4, MNY 1.4, MPA 1.0, MNA 0.8, MNF 1.1 gave the fall 5, 10, 4 and 4 ps ahead at tt, ss, fs, ff |
| grid B | both orders of MNW and MND, MPF 0.3 to 0.8, MND 0.3 to 1.2, MNW 0.8 to 3.6 (200 sets) | S | | | (ss ratio - 1) / (tt ratio - 1) is 0.58 to 0.65 with MND beside F and 0.62 to 0.67 with MNW beside F |
| order | MPF 0.5, MND 0.3, MNW 1.8 against MNW beside F | S | 202 / 295 (1.46) | 342 / 436 (1.27) | with MND beside F, F sank to 0.59 VDD (tt) and 0.57 VDD (fs) during 3 ns of A at VPW = 0 V; with MNW beside F it stayed at 0.89 and 0.87 VDD |
| reset | MNW beside F, MNW 5.5, MND 1.0, MPF 0.5, MPR 0.5 against 1.0 | S | | | A high for 500 ps every 0.7 ns at ss: with MPR 0.5 the second rise found F half reset and gave no pulse; MPR 1.0 passed with A straight from a source |
| L1 | MNA 0.8, MNF 1.1, MPA 1.2, MPF 0.5, MNY 1.5 (2 fingers), MPY 2.4 (2), MPR 1.0, MNW 5.5 (5), MND 1.0, bias on inner track 9 | L | 203.4 / 315.6 (1.55) | | first layout; clean in every check |
| X1 | MNW 4.4 | X on L1 | 199 / 330 (1.66) | 321 / 458 (1.43) | meets 1.4 at ss, but `pulse_launch` gives 1.114 and 0.893 at tt |
| X1 | MPF 0.45, MND 1.2, MNW 5.0 | X on L1 | 204 / 320 (1.57) | 329 / 449 (1.37) | `pulse_launch` 1.108 at tt |
| X1 | MPF 0.4, MND 1.5, MNW 5.0 | X on L1 | 209 / 321 (1.54) | 338 / 454 (1.35) | `pulse_launch` 1.102 at tt |
| X1 | MPF 0.4, MND 1.35, MPA 1.2 against 1.4 | X on L1 | 215 / 321 (1.50) | 346 / 456 (1.32) | with MPA 1.4, Y shorter than A by at least 11.4 ps at every corner and bias, against 6.8 ps with 1.2; narrowest A that fires the gate at ss 190 ps against 180 ps |
| L2 | MPA 1.4, MPF 0.4, MND 1.35 (2), bias on inner track 8 | L | 220.3 / 323.7 (1.47) | 357.8 / 465.2 (1.30) | `pulse_launch` 0.904 to 1.089 at tt |
| X2 | MND 1.5 | X on L2 | 217 / 319 (1.47) | 352 / 457 (1.30) | `pulse_launch` 0.916 to 1.094 at tt |
| X2 | MPF 0.41, MND 1.5, MNW 5.25 | X on L2 | 213 / 319 (1.49) | 346 / 455 (1.32) | `pulse_launch` 1.098 at tt |
| X2 | MPF 0.42, MND 1.5 | X on L2 | 212 / 313 (1.48) | 342 / 448 (1.31) | `pulse_launch` 1.101 at tt |
| L3 | MND 1.5 (2) | L, commit ada3f60 | 217.9 / 322.0 (1.478) | 353.5 / 461.4 (1.305) | `pulse_launch` 0.908 to 1.093 at tt; every check of `runs/pulse_widths.md` met, but A through two `afkeep_inv_1` with two or three generators, 500 ps every 0.7 ns, lost pulses at ss |
| X3 | MPR 1.5 against 2.0, with two and three generators on the inverter pair | X on L3 | | | MPR 1.5 passed with two generators and lost one rise of four with three; 2.0 passed with three but put the tt ratio at 1.48 to 1.50 with the width at 0.6 V at 323 to 338 ps |
| X3 | MPR 1.5, MPF 0.38, MND 1.8 to 2.1 | X on L3 | 216 / 320 (1.48) with MND 2.1 | 349 / 457 (1.31) | MPR adds to F, and MPF and MND bring the width back into the window |
| L4 | MPR 1.5, MPF 0.38, MND 2.0 (2) | L, commit 0187b6a | 216.5 / 322.0 (1.487) | 351.1 / 460.8 (1.312) | chosen; `pulse_launch` 0.907 to 1.095 at tt and 0.956 to 1.080 at ss |

## The ratio at ss

The bias device is near its threshold at VPW = 0.6 V. At ss and 125 C its threshold
is lower, so the current at 0.6 V is close to that at tt (16.0 against 18.4 uA for
1 um at half VDD), while the current at VDD and the delays of the logic grow by
about 1.6 to 1.8 times. The widening that VPW adds is therefore about the same at
both corners, over a width at VDD that is 1.6 times larger at ss. Over every set of
grid B, (ratio at ss - 1) / (ratio at tt - 1) stayed between 0.58 and 0.67, so 1.4
at ss needs about 1.62 at tt.

The `pulse_launch` rows bound the tt ratio from both sides. The first
`afkeep_and2dr_1` stage follows a wide pulse through its lockout and falls short of
the chain's own width after a narrow one. At tt the false rail at 0.6 V passes 0.9
only for a pulse up to about 325 ps, and the true rail at VDD stays under 1.1 only
for a pulse of at least about 211 ps (X1 and L2 runs), so the tt ratio can be at
most about 1.54, and 1.50 with a margin of 0.005 on each row. That gives about
1.31 to 1.33 at ss. The narrower widths at VDD that the review asked for (at most
about 215 ps at tt) fall below this window.

Two ways out were seen and not taken here, since both lie outside this change:

* A longer bias device. In schematic runs a 0.8 um long MNW gave a ratio of 0.84
  between the two corners (1.37 at tt, 1.31 at ss with W = 1.5 um), against about
  0.64 at 0.13 um, because the halo of the short device raises its threshold. With
  that device 1.4 at ss needs about 1.48 at tt, which fits the window with no
  margin. The circuit description, the SPICE view and the row drawer know only the
  minimum length.
* Wider `pulse_launch` width rows at 0.6 V. The architecture expects a launch pulse
  wider than a gate's reset loop to narrow over the first stages, which a minimum
  of 0.9 on stage 8 over stage 1 forbids.

## Choice of each size

| Device | Size (um) | Chosen by | Reason |
|---|---|---|---|
| MNA | 0.8 | skew | with MNF 1.1 pulls N down as fast as MPA pulls it up, with the fall ahead at every corner |
| MNF | 1.1 | skew | with MNF 0.6 the rise of Y after A took 111 to 159 ps at tt, against 81 to 95 ps with 1.1 |
| MPA | 1.4 | X1 (MPA 1.4) | keeps Y shorter than A by at least 11 ps at every corner; 1.2 left 6.8 ps at fs |
| MPF | 0.38 | L2, X2, X3 | sets the part of the width that VPW does not move; with MPR 1.5 it gave a tt ratio of 1.48 against 1.49 with 0.4, which leaves a margin on both `pulse_launch` rows |
| MNY | 1.5, 2 fingers | skew | fast fall of Y after A falls; the and2dr load is about 5 um of gate |
| MPY | 2.4, 2 fingers | skew | with MNY 1.4 keeps the fall of Y ahead of its rise; 3.2 put the fall 2 ps behind at tt |
| MPR | 1.5 | reset, X3 | resets F and P within about 190 ps of A low at ss when two generators share a pair of `afkeep_inv_1` |
| MNW | 5.5, 5 fingers | grid B, X1 | the width sets the ratio; 4.4 and 5.0 gave ratios at tt above the window |
| MND | 2.0, 2 fingers | X3, L4 | centres the widths in the window at tt (`pulse_launch` 0.907 and 1.095) |
| MNK, MNKA | 0.15 each | landed cell | weak enough that MPR wins while A rises slowly (one pulse with 3 ns edges at every corner) |
| MNW beside F | | order | at VPW = 0 V it cuts F off from P, so that Y follows A |

The minimum width of A is 230 ps: the narrowest A that drives the output of
`afkeep_and2dr_1` to 0.9 VDD at ss is 190 ps (VPW = VDD, A with 25 ps ramps, steps
of 5 ps from 50 to 350 ps, in `benches/pulse_min.sp` of branch h18/pbench on the
netlist of commit 0187b6a, as listed in `runs/pulse_widths.md`), and 1.2 times
that, rounded up to 5 ps, is 230 ps. With A 30 % narrower (161 ps) Y peaks at
0.93 VDD at ss and the gate's output at 0.06 VDD.
