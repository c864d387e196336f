# afkeep_and2dr_1 with the narrower B_N branch

These figures are for the smallest-lockout cell of `runs/issue12.md` with MNBN at
0.9 um (was 1.1 um) and the shared foot MNB at 1.2 um in two fingers (was 1.1 um),
with every other size as in `doc/cells.rst`. The placement is unchanged. They come
from these runs on the working tree, on 2026-12-23, on the eight-core development
machine, after extraction:

    make update
    signoff run signoff/afkeep.toml
    signoff run signoff/hardening.toml

The values are from `build/signoff/afkeep/spec/values.csv`,
`build/signoff/hardening/spec/values.csv` and the benches' `run.log` files. Every
row of both configurations was met at every corner it runs.

## Rows

| Row | Limit | tt | ss | fs |
|---|---|---|---|---|
| `chain8_latency_y` (ps) | at most 300 | 161.9 | 265.6 | 144.6 |
| `chain8_latency_yn` (ps) | at most 300 | 171.9 | 284.3 | 154.0 |
| `chain8_width_y` | 0.9 to 1.1 | 0.990 | 0.915 | 0.960 |
| `chain8_width_yn` | 0.9 to 1.1 | 0.993 | 1.020 | 0.962 |
| `chain8_both_rails` | at most 0.1 | 0.0044 | 0.0067 | 0.0044 |
| `chain8_stage_margin` (ps) | at least 0 | 0.46 | 5.25 | 1.74 |
| `chain8_mixed_latency_yn` (ps) | at most 300 | 178.4 | 292.4 | 158.9 |
| `chain8_mixed_width_yn` | 0.9 to 1.1 | 0.928 | 0.952 | 0.903 |
| `chain8_mixed_both_rails` | at most 0.1 | 0.0046 | 0.0061 | 0.0046 |
| `chain8_mixed_quiet` | at most 0.1 | 0.0046 | 0.0061 | 0.0045 |
| `seq2_quiet` | at most 0.1 | 0.0055 | 0.0052 | 0.0057 |
| `hold_evaluation`, 20 us | at most 0.1 | | 0.000096 | 0.000022 |
| `hold_standby`, 20 us | at most 0.1 | | 0.0040 | 0.0026 |
| `hold_standby_wave` | at least 0.9 | | 0.993 | 1.002 |

The fs column and the holds come from `signoff/hardening.toml`. Three rows are close
to their limits: `chain8_width_y` at ss, `chain8_mixed_width_yn` at fs and
`chain8_mixed_latency_yn` at ss.

In chain8_mixed the pulse after stage 1 was 295.9 ps wide and the one after stage 8
274.5 ps at tt (465.1 and 442.9 ps at ss, 257.2 and 232.3 ps at fs).

## Stage condition at stage 4 of chain8

The stage condition is equation 3.14 in Section 3.4 of the dissertation
*Asynchronous Wave Pipelines for Energy Efficient Gigahertz VLSI*.

| Term (ps) | tt | ss | fs |
|---|---|---|---|
| Pulldown of X | 81.5 | 140.5 | 67.0 |
| Rise of the output inverter | 80.3 | 124.6 | 77.6 |
| Pullup of X | 108.7 | 174.1 | 103.9 |
| Fall of the output inverter | 52.7 | 85.8 | 38.9 |
| Margin | 0.46 | 5.25 | 1.74 |

R fell before the input at every corner (by 26.3, 35.9 and 23.4 ps). The hand value
of the pulldown (`stage_hand`) is 70.2 ps at tt and 110.7 ps at ss, 0.862 and 0.788
of chain8's term.

## seq2 latency

The latency of the second wave ranged from 145.7 ps (11 then 11) to 180.8 ps
(10 then 00) at tt, from 238.5 ps to 298.3 ps for the same two sequences at ss, and
from 129.9 ps to 162.3 ps at fs. The codes are written as A then B.

## Beside sg13g2_and2_1

| Figure | afkeep_and2dr_1 tt | ss | sg13g2_and2_1 tt | ss |
|---|---|---|---|---|
| Area (um2) | 83.9 | | 9.07 | |
| Input capacitance A / A_N (fF) | 1.32 / 1.39 | 1.31 / 1.38 | 1.89 (A) | 1.84 |
| Input capacitance B / B_N (fF) | 6.75 / 6.24 | 6.53 / 6.00 | 2.05 (B) | 1.97 |
| Energy per wave (fJ) | 66.5 | 53.0 | 32.7 | 25.9 |
| Leakage, inputs low (nA) | 0.40 | 1.25 | 0.096 | 0.47 |
| Mean delay into a chain8 stage load (ps) | | | | 165.2 |

The kit cell's energy is for one rise and one fall of its output. B_N fires the cell
as its capacitance is measured, so its figure holds the charge of a wave. The AC
check of the capacitance of B (`and2dr_cap_b_ac`) gave 0.997 at tt and 0.996 at ss.
The goal `latency_over_kit_and2` is 1.61 at ss.
