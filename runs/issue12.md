# afkeep_and2dr_1 with the smallest lockout

These figures are for the cell that has one lockout device on B for X and two in
series on B and B_N for X_N, with the sizes of `doc/cells.rst`. They come from these
runs on the working tree of the commit that brought the cell in, on 2026-12-23, on
the eight-core development machine, after extraction:

    make update
    make pinaccess
    signoff run signoff/afkeep.toml
    signoff run signoff/hardening.toml

`bash .ci/run` on a fresh clone of that commit, held to two cores with an empty HOME,
built the same layout and wrote the same values (631 s, both runs SIGNOFF OPEN).
The values are from `build/signoff/afkeep/spec/values.csv`,
`build/signoff/hardening/spec/values.csv` and the benches' `run.log` files.
Each configuration missed one row, `chain8_mixed_width_yn`, at tt in
`signoff/afkeep.toml` and at tt and fs in `signoff/hardening.toml`. Both rows stand in
`signoff/pending`, so both runs end in SIGNOFF OPEN.

## Rows

| Row | Limit | tt | ss | fs |
|---|---|---|---|---|
| `chain8_latency_y` (ps) | at most 300 | 164.5 | 268.2 | 147.0 |
| `chain8_latency_yn` (ps) | at most 300 | 163.3 | 271.0 | 146.1 |
| `chain8_width_y` | 0.9 to 1.1 | 0.993 | 1.000 | 0.965 |
| `chain8_width_yn` | 0.9 to 1.1 | 0.990 | 1.015 | 0.943 |
| `chain8_both_rails` | at most 0.1 | 0.0044 | 0.0047 | 0.0044 |
| `chain8_stage_margin` (ps) | at least 0 | 0.29 | 0.13 | 1.39 |
| `chain8_mixed_latency_yn` (ps) | at most 300 | 177.2 | 290.6 | 157.7 |
| `chain8_mixed_width_yn` | 0.9 to 1.1 | 0.894 (missed) | 0.948 | 0.853 (missed) |
| `chain8_mixed_both_rails` | at most 0.1 | 0.0047 | 0.0055 | 0.0046 |
| `chain8_mixed_quiet` | at most 0.1 | 0.0047 | 0.0055 | 0.0046 |
| `seq2_quiet` | at most 0.1 | 0.0056 | 0.0056 | 0.0057 |
| `hold_evaluation`, 20 us | at most 0.1 | | 0.00017 | 0.000021 |
| `hold_standby`, 20 us | at most 0.1 | | 0.0026 | 0.0025 |
| `hold_standby_wave` | at least 0.9 | | 0.991 | 1.004 |

The fs column and the holds come from `signoff/hardening.toml`, which runs chain8,
chain8_mixed, seq2 and hold at tt, ss and fs (1.32 V, 125 C). The holds run at ss
and fs only, with every code held as levels and every code's wave followed by idle
inputs.

In chain8_mixed the pulses leave the shaping stages wider than the cell's reset
loop at tt and fs, and narrow by 4.7 ps per stage at tt (309 ps after stage 1, 276 ps
after stage 8), so the width ratio misses its row there.

## Stage condition at stage 4 of chain8

The stage condition is equation 3.14 in Section 3.4 of the dissertation
*Asynchronous Wave Pipelines for Energy Efficient Gigahertz VLSI*.

| Term (ps) | tt | ss | fs |
|---|---|---|---|
| Pulldown of X | 83.4 | 141.8 | 68.8 |
| Rise of the output inverter | 81.1 | 126.4 | 78.2 |
| Pullup of X | 111.7 | 182.4 | 106.9 |
| Fall of the output inverter | 52.5 | 85.7 | 38.7 |
| Margin | 0.29 | 0.13 | 1.39 |

R fell before the input at every corner (by 21.0, 24.6 and 17.8 ps), so the pullup
of X is timed from the fall of the input. The hand value of the pulldown
(`stage_hand`) is 71.9 ps at tt and 113.5 ps at ss, 0.862 and 0.801 of chain8's term.

## seq2 latency

The latency of the second wave ranged from 149.2 ps (11 then 11) to 177.8 ps
(10 then 01) at tt, from 244.8 ps to 297.5 ps for the same two sequences at ss, and
from 132.8 ps to 156.9 ps at fs. The codes are written as A then B.

## Beside sg13g2_and2_1

| Figure | afkeep_and2dr_1 tt | ss | sg13g2_and2_1 tt | ss |
|---|---|---|---|---|
| Area (um2) | 83.9 | | 9.07 | |
| Input capacitance A / A_N (fF) | 1.32 / 1.41 | 1.31 / 1.39 | 1.89 (A) | 1.84 |
| Input capacitance B / B_N (fF) | 6.61 / 6.62 | 6.40 / 6.37 | 2.05 (B) | 1.97 |
| Energy per wave (fJ) | 66.9 | 53.8 | 32.4 | 25.7 |
| Leakage, inputs low (nA) | 0.41 | 1.29 | 0.096 | 0.47 |
| Mean delay into a chain8 stage load (ps) | | | | 164.9 |

The kit cell's energy is for one rise and one fall of its output. B_N fires the cell
on its own through the always-on pad, so its figure holds the charge of a wave. The
AC analysis of B gives 0.997 (tt) and 0.996 (ss) of the charge figure. The goal
`latency_over_kit_and2` is 268.2 / 164.9 = 1.63 at ss.

## Layout

The cell is 32 sites wide (15.36 x 5.46 um). Over its width 4 of the 32 vertical
tracks are free of cell Metal2 over the whole height and 19 over the pin band
(`python -m afkeep.views.pins --list build/lef/afkeep.lef`). The pin checker and
`make pinaccess` pass. At 26 to 29 and 31 sites no placement that was tried routed.
At 30 sites a few did, with longer wires: with the present sizes chain8_mixed then
took 308 ps at ss.
