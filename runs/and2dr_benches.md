# Benches of afkeep_and2dr_1 as drawn

These figures are for the cell with two lockout stacks of three devices on each node,
before the smallest lockout. They come from `bash .ci/run` in a fresh clone of commit
0a55754 with an empty HOME, held to two cores with `taskset -c 0,1` on 2026-12-23.
The run passed in 242 s and ended with
`SIGNOFF OPEN afkeep (not signed off): 9 passed; open: routed, liberty, arcs, goals`.
Every figure is after extraction, from `build/signoff/afkeep/spec/values.csv` and the
benches' logs in `build/signoff/afkeep/spec/` of that run.

## Rows

| Row | Limit | tt | ss |
|---|---|---|---|
| `chain8_stage_margin` (ps) | at least 0 | 13.0 | 25.2 |
| `chain8_mixed_latency_yn` (ps) | at most 300 | 169.2 | 274.1 |
| `chain8_mixed_width_yn` | 0.9 to 1.1 | 0.946 | 0.953 |
| `chain8_mixed_both_rails` | at most 0.1 | 0.0054 | 0.0066 |
| `chain8_mixed_quiet` | at most 0.1 | 0.0054 | 0.0065 |
| `seq2_quiet` | at most 0.1 | 0.0041 | 0.0047 |

## Stage condition at stage 4 of chain8

The stage condition is equation 3.14 in Section 3.4 of the dissertation
*Asynchronous Wave Pipelines for Energy Efficient Gigahertz VLSI*.

| Term (ps) | tt | ss |
|---|---|---|
| Pulldown of X | 90.1 | 151.9 |
| Rise of the output inverter | 76.8 | 121.4 |
| Pullup of X | 105.4 | 168.6 |
| Fall of the output inverter | 48.5 | 79.5 |
| Margin | 13.0 | 25.2 |

At both corners R fell after the input of stage 4 (by 12.9 ps at tt and 25.0 ps at
ss), so the pullup of X is timed from R.

## seq2 latency

The latency of the second wave of each two-wave sequence ranged from 153.7 ps
(10 then 10) to 177.0 ps (01 then 00) at tt, and from 249.8 ps to 288.7 ps for the
same two sequences at ss. The codes are written as A then B.

## Beside sg13g2_and2_1

`kit_and2` drives the kit's cell with the shaped pulse of chain8 into the load of a
chain8 stage. It runs at ss only, the corner of the worst chain8 latency.

| Figure at ss | Value |
|---|---|
| Rising delay (ps) | 213.0 |
| Falling delay (ps) | 114.7 |
| Mean delay (ps) | 163.8 |
| chain8 latency per stage, true rail (ps) | 273.3 |
| Latency over the mean delay (goal at most 1.0) | 1.67 |

The goal is not met and stands in `signoff/pending`.
