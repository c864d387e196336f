# afkeep_and2dr_1 at fs, and its 20 us holds

These figures are for the committed afkeep_and2dr_1 of commit 4ae5bc5, the cell with
two lockout stacks of three PMOS devices on each dynamic node, before the smallest
lockout. The views were built with `make views` in a clone of that commit, and the
built `build/cells/*.spice` equal the committed ones. Every figure is after
extraction. The runs were made one at a time on 2026-12-23, each held to one core
with `taskset -c 5`:

    signoff sim signoff/hardening.toml chain8 --corner fs
    signoff sim signoff/hardening.toml chain8_mixed --corner fs
    signoff sim signoff/hardening.toml seq2 --corner fs
    signoff sim signoff/hardening.toml hold --corner fs
    signoff sim signoff/hardening.toml hold --corner ss

The fs corner is process fs at 1.32 V and 125 C, and ss is process ss at 1.08 V and
125 C. Every row was met.

## Rows at fs

| Row | Limit | fs |
|---|---|---|
| `chain8_stage_margin` (ps) | at least 0 | 20.2 |
| `chain8_latency_y` (ps) | at most 300 | 150.1 |
| `chain8_latency_yn` (ps) | at most 300 | 151.7 |
| `chain8_width_y` | 0.9 to 1.1 | 0.984 |
| `chain8_width_yn` | 0.9 to 1.1 | 0.980 |
| `chain8_both_rails` | at most 0.1 | 0.0047 |
| `chain8_mixed_latency_yn` (ps) | at most 300 | 150.9 |
| `chain8_mixed_width_yn` | 0.9 to 1.1 | 0.932 |
| `chain8_mixed_both_rails` | at most 0.1 | 0.0061 |
| `chain8_mixed_quiet` | at most 0.1 | 0.0063 |
| `seq2_quiet` | at most 0.1 | 0.0047 |

The pulse widths in chain8 were 227.4 ps after stage 1 and 223.7 ps after stage 8 on
the true rail, and 219.7 ps and 215.3 ps on the false rail. In chain8_mixed the false
rail was 221.5 ps wide after stage 1 and 206.5 ps after stage 8.

## Stage condition at stage 4 of chain8, fs

The stage condition is equation 3.14 in Section 3.4 of the dissertation
*Asynchronous Wave Pipelines for Energy Efficient Gigahertz VLSI*.

| Term (ps) | fs |
|---|---|
| Pulldown of X | 77.0 |
| Rise of the output inverter | 73.1 |
| Pullup of X | 92.6 |
| Fall of the output inverter | 37.3 |
| Margin | 20.2 |

R fell 19.9 ps after the input of stage 4, so the pullup of X is timed from R.

## seq2 latency at fs

The latency of the second wave of each two-wave sequence ranged from 140.3 ps
(11 then 10) to 159.8 ps (01 then 00). The codes are written as A then B.

## Holds

`benches/hold.sp` places one cell for each case, each loaded as a chain8 stage, and
runs them side by side for 20 us. In an evaluation hold the code arrives at 1 ns as
levels and stays. In idle standby one wave of the code is applied at 1 ns and every
input stays low after it. The levels are judged from 5 ns to the end of the run.

Each figure is the largest departure of a node from the rail that it must hold, as a
share of VDD. A hold of code 11 keeps X low and Y high, the other codes keep X_N low
and Y_N high, and standby keeps X and X_N high and both outputs low. The rows judge Y
and Y_N only, and X and X_N are given for reference.

| Case (A then B) | Y at fs | Y_N at fs | X at fs | X_N at fs | Y at ss | Y_N at ss | X at ss | X_N at ss |
|---|---|---|---|---|---|---|---|---|
| Hold 00 | 3.9e-6 | 3.6e-5 | 5.5e-6 | 9.2e-5 | 1.3e-5 | 4.5e-5 | 2.3e-5 | 1.6e-4 |
| Hold 01 | 4.6e-6 | 3.6e-5 | 2.5e-4 | 1.1e-4 | 1.1e-5 | 4.4e-5 | 4.7e-4 | 2.1e-4 |
| Hold 10 | 4.0e-6 | 3.7e-5 | 3.0e-5 | 5.2e-5 | 5.5e-5 | 4.9e-5 | 5.4e-6 | 9.7e-5 |
| Hold 11 | 3.9e-5 | 2.4e-6 | 8.0e-5 | 8.9e-6 | 8.0e-5 | 2.6e-5 | 1.4e-4 | 1.8e-5 |
| Standby after 00 | 2.5e-4 | 2.8e-4 | 1.1e-4 | 1.3e-4 | 1.6e-4 | 1.5e-3 | 6.7e-5 | 3.6e-4 |
| Standby after 01 | 2.7e-4 | 1.6e-4 | 5.2e-5 | 1.2e-4 | 8.4e-5 | 2.3e-3 | 1.1e-4 | 5.5e-4 |
| Standby after 10 | 2.9e-4 | 1.2e-4 | 1.2e-4 | 1.3e-4 | 9.1e-5 | 2.2e-3 | 2.2e-4 | 6.3e-4 |
| Standby after 11 | 3.0e-5 | 1.3e-4 | 6.3e-5 | 1.6e-4 | 2.0e-3 | 1.1e-4 | 5.0e-4 | 1.5e-4 |

| Row | Limit | fs | ss |
|---|---|---|---|
| `hold_evaluation` | at most 0.1 | 3.9e-5 | 8.0e-5 |
| `hold_standby` | at most 0.1 | 2.9e-4 | 2.3e-3 |
| `hold_standby_wave` | at least 0.9 | 0.998 | 0.996 |

`hold_standby_wave` is the lowest peak of the firing output during the wave before
standby, so a standby case whose wave did not fire fails.

## Run times

Each time is the whole `signoff sim` command (extraction and ngspice) on one core,
while other jobs were running on the machine.

| Bench | Corner | Time (s) |
|---|---|---|
| chain8 | fs | 32.0 |
| chain8_mixed | fs | 32.2 |
| seq2 | fs | 37.1 |
| hold | fs | 15.8 |
| hold | ss | 17.1 |
