# Hand value of the pulldown of X at stage 4 of chain8

The pulldown of X is the term of the stage condition (equation 3.14 in Section 3.4
of the dissertation *Asynchronous Wave Pipelines for Energy Efficient Gigahertz
VLSI*) that chain8 times from the 50 % crossing of stage 4's inputs (y3, on both A
and B) to the 50 % crossing of X. The
bench `stage_hand` works the same term out from the extracted afkeep_and2dr_1
without a transient:

    t = (C_X * VDD/2 + C_AB * VDD) / I + (1 - I_edge / I) * t_edge
    t_edge = C_in * (VDD/2) / I_in

The first part is the discharge of X from its precharged VDD to VDD/2. The second
part is the input edge. At chain8's reference the inputs are only half way up, and
the pulldown carries little current until they are near VDD.

| Quantity | Source |
|---|---|
| C_X | capacitance on X, mean of AC analyses at 1 GHz with X held at VDD and at VDD/2 |
| C_AB | coupling from A and B into X, from the same two AC analyses with A and B driven |
| I | X's discharge current with A and B at VDD, mean of DC operating points with X held at VDD and at VDD/2 |
| I_edge | the same current with X at VDD and the inputs at 1/2, 3/4 and all of VDD, by Simpson's rule |
| I_in | the output inverter of the previous stage (the same cell) with X low and Y held at VDD/2 |
| C_in | that stage's own Y at 1 GHz, A and B of stage 4 driven together at VDD/2, and the 5 fF of chain8's capacitor on y3 |

Every analysis is an operating point or a single-frequency AC analysis of the
flattened extracted cell, with X, A, B, Y and the other ports held by voltage
sources. Y and Y_N are held low, as they are until X has fallen, so R stays high.
The result is a handful of capacitances and currents that are combined by the
formula above, so this is a hand calculation and not a second transient.

C_AB is charged once for the whole input swing because the pulldown carries only
4 to 9 uA with its inputs at VDD/2, so the charge that the inputs couple onto X
before the reference is still there at the reference. The wiring part of C_X is the
sum of the extracted capacitors on X. The device part is the AC total less that sum.
The AC analyses run at 1 GHz, where 1/(2 pi f) is 160 ps, on the scale of the term
itself. At lower frequencies the charge behind the weak restorer (L2A, RS) and R's
loop through Y would be counted, which do not follow X within the term.

The calculation is `afkeep/studies/stagehand.py`. It reads the load on y3 from
`benches/chain8.sp` and refuses a deck in which A and B of x4 have another load.

## Figures

Extracted cell of commit 4ae5bc5 (two lockout stacks of three PMOS on each node),
run on 2026-12-23 with these files uncommitted on top of it:
`afkeep/studies/stagehand.py`, `tests/test_stagehand.py` and `signoff/afkeep.toml`.

    make views
    signoff sim signoff/afkeep.toml stage_hand --corner tt
    signoff sim signoff/afkeep.toml stage_hand --corner ss
    signoff sim signoff/afkeep.toml chain8 --corner tt
    signoff sim signoff/afkeep.toml chain8 --corner ss
    signoff run signoff/afkeep.toml --only spec,goals

| Figure | tt | ss |
|---|---|---|
| VDD/2 (V) | 0.60 | 0.54 |
| C_X, wiring (fF) | 4.88 | 4.88 |
| C_X, devices (fF) | 8.87 | 8.42 |
| C_X (fF) | 13.75 | 13.30 |
| C_AB (fF) | 2.10 | 1.99 |
| I at X = VDD and VDD/2 (uA) | 213.7, 195.0 | 116.8, 106.6 |
| I (uA) | 204.4 | 111.7 |
| I_edge (uA) | 88.7 | 46.4 |
| C_in (fF) | 21.93 | 21.09 |
| I_in (uA) | 297.1 | 171.4 |
| t_edge (ps) | 44.3 | 66.4 |
| Discharge of X, first part (ps) | 52.7 | 83.5 |
| Input edge, second part (ps) | 25.1 | 38.9 |
| `pulldown_x_hand_ps` | 77.7 | 122.4 |
| chain8 `pulldown_x_ps` | 90.1 | 151.9 |
| Ratio, hand over chain8 | 0.863 | 0.806 |

The plain C_X * (VDD/2) / I comes to 40.4 ps at tt and 64.3 ps at ss, 0.45 and
0.42 of chain8's term. About half of the term is therefore the input edge and the
charge that it couples onto X. In chain8's own waveforms X rises by 60 mV (tt) and
80 mV (ss) while A and B rise, and it starts to fall only once they are at about
60 % of VDD.

The hand value is low by 14 % at tt and 19 % at ss. These effects are left out:

- The real input is slower than the ramp, because the previous stage's X is still
  80 mV above ground when y3 crosses VDD/2 (at tt 12.2 mV/ps against 13.6 mV/ps).
- The tail of the input's rise is not straight.
- At ss, R of stage 4 is still rising from the previous reset (0.62 V when y3
  starts to rise, 0.95 V when X crosses VDD/2), and it couples onto X.

With the AC frequency at 0.3 GHz and 3 GHz, the hand value moves to 81.4 ps and
74.5 ps at tt, and to 126.0 ps and 116.0 ps at ss, within 5 % of the values above.

## Comparison

The goals `pulldown_x_hand_ratio_tt` and `pulldown_x_hand_ratio_ss` in
`signoff/afkeep.toml` divide the hand value by chain8's term at the same corner.
Each figure is a stretch row held to one corner. Both goals must lie between 0.65
and 1.25. That window is narrower than a factor of 2 (1.25 / 0.65 = 1.92), so a
factor of 2 in either figure fails wherever the true ratio lies in the window. The
present ratios lie 24 % and 29 % above the lower bound.

Three faults were planted in a copy of the project, each followed by
`signoff run signoff/afkeep.toml --only spec,goals`. Every one ended in SIGNOFF FAIL
on both goals.

| Fault in `benches/chain8.sp` | Ratio tt | Ratio ss |
|---|---|---|
| `pulldown_x_ps` doubled | 0.431 | 0.403 |
| `pulldown_x_ps` halved | 1.725 | 1.612 |
| X timed on its rise (`x4f` with `rise=3`) | 0.205 | 0.202 |

## Run time

The bench's ngspice run takes 0.35 s at each corner, and `signoff sim` of the bench
takes 1.4 s. `signoff run --only spec,goals` took 64 s on eight cores, most of it
in the transient benches.
