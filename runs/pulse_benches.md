# Range, excess, minimum-width and edge benches of afkeep_pulse_1

These figures are for the present `afkeep_pulse_1` (15 sites, as in
`afkeep/cells/pulse.py` with `MIN_A_WIDTH` at 150 ps) after extraction, driven by the
decks `benches/pulse_range.sp`, `benches/pulse_excess.sp`, `benches/pulse_min.sp` and
`benches/pulse_edges.sp` and read by `afkeep.studies.pulserange`. Their rows are in
`signoff/pulse_range.limits.toml`. The cell is being redesigned, so several rows miss
here, and the figures below are a record of the old cell. They come from these runs on
commit 13f65e0 with a clean working tree, one after the other on the eight-core
development machine, on 2026-12-23, with the views that `make views` had built from
the same generators:

    taskset -c 2-7 signoff sim signoff/afkeep.toml BENCH --corner tt -j 1 --out build/pb/BENCH_tt
    taskset -c 2-7 signoff sim signoff/afkeep.toml BENCH --corner ss -j 1 --out build/pb/BENCH_ss
    taskset -c 2-7 signoff sim signoff/afkeep.toml pulse_range pulse_excess pulse_min pulse_edges --corner tt -j 1 --out build/pb/all_tt
    taskset -c 2-7 signoff sim signoff/afkeep.toml pulse_range pulse_excess pulse_min pulse_edges --corner ss -j 1 --out build/pb/all_ss

BENCH stands for each of the four benches. The runs of all four benches together
printed the same figures as the runs of each bench alone.

## Run time

Each ngspice run uses one thread. The times are wall times of `signoff sim`, which
extracts the cells again before it simulates, with other work on cores 0 and 1 and a
load average of 4 to 6.

| Bench | tt (s) | ss (s) |
|---|---|---|
| `pulse_range` | 10.0 | 10.5 |
| `pulse_excess` | 33.3 | 30.0 |
| `pulse_min` | 34.1 | 37.4 |
| `pulse_edges` | 9.8 | 11.0 |
| All four in one command | 88.2 | 84.3 |

## Stimulus

Every generator drives A and B of an `afkeep_and2dr_1` with 5 fF on its output, as in
`benches/pulse.sp`. In `pulse_range` each generator has its own pair of
`afkeep_inv_1` on A. The other three decks drive A straight from a behavioural
source with linear ramps, so that the width of A at VDD/2 is exactly the one named.
A pwl source was tried first in `pulse_excess`, and ngspice stopped at tt, 16.3 ns
into the run, on one of its breakpoints with a time step too small (2.5e-24 s). The
behavioural source has no breakpoints, and the maximum step of 2 ps still resolves
every ramp.

| Bench | A | VPW |
|---|---|---|
| `pulse_range` | high from 0.5 ns to 2.5 ns, 20 ps ramps before the inverters | seven points, evenly from 0.6 V to VDD |
| `pulse_excess` | seven trains 1 ns apart, 25 ps ramps (below) | 0 V, 0.6 V and VDD |
| `pulse_min` | one pulse of `min_a_width`, one of 0.7 `min_a_width`, then 61 steps from 50 ps to 350 ps, 25 ps ramps | VDD |
| `pulse_edges` | three pulses with 10 to 90 % edges of 0.3, 1 and 3 ns, 1 ns at VDD between the ramps | 0.6 V and VDD |

The trains of `pulse_excess` are three rises each of A high for `min_a_width`, 200 ps
and 500 ps, every 1.0 ns and then every 0.7 ns, and last two rises of A high for 5 ns,
5.5 ns apart, so that A is low for 0.5 ns between them. A 5 ns A does not fit either
wave spacing, so it runs on its own spacing. The width of Y for one rise of A runs
from the first rise of Y after that rise of A to its last fall before the next rise
of A. Where Y is still high from an earlier rise, the excess of that rise is the
time from the fall of A to the fall of Y.

In `pulse_min` the narrowest A that fires the gate is the narrowest step from which
every wider step drives the output of `afkeep_and2dr_1` to 0.9 VDD.

## Width over VPW

| Point | VPW at tt (V) | tt (ps) | VPW at ss (V) | ss (ps) |
|---|---|---|---|---|
| 1 | 0.6 | 317.0 | 0.6 | 544.5 |
| 2 | 0.7 | 287.0 | 0.68 | 517.6 |
| 3 | 0.8 | 280.4 | 0.76 | 508.5 |
| 4 | 0.9 | 277.7 | 0.84 | 504.0 |
| 5 | 1.0 | 276.3 | 0.92 | 501.5 |
| 6 | 1.1 | 275.4 | 1.0 | 499.8 |
| 7 | 1.2 | 274.8 | 1.08 | 498.7 |

| Row | Limit | tt | ss |
|---|---|---|---|
| `pulse_range_ratio` | at least 1.4 | 1.153 (missed) | 1.092 (missed) |
| `pulse_range_steady` (ps) | at most 0 | -0.56 | -1.10 |

These widths are 5.0 to 7.2 ps wider than those of `benches/pulse.sp` (309.8 and 269.5 ps
at tt, 538.6 and 493.8 ps at ss), where one `afkeep_inv_1` drives A of three
generators.

## Y against A

Each figure is the width of Y less the width of A at VDD/2, the worst over the rises
of its train.

| Train | tt, 0 V (ps) | tt, 0.6 V (ps) | tt, VDD (ps) | ss, 0 V (ps) | ss, 0.6 V (ps) | ss, VDD (ps) |
|---|---|---|---|---|---|---|
| 150 ps every 1.0 ns | 8.0 | 8.6 | 9.7 | -76.4 | -75.8 | -75.6 |
| 200 ps every 1.0 ns | 21.1 | 5.9 | -4.2 | -17.1 | -15.0 | -13.8 |
| 500 ps every 1.0 ns | 28.1 | -181.0 | -224.1 | 41.1 | -49.8 | -65.9 |
| 150 ps every 0.7 ns | 7.3 | 6.9 | 8.1 | -81.1 | -79.8 | -79.6 |
| 200 ps every 0.7 ns | 21.1 | 5.9 | -4.2 | -11.9 | -8.9 | -7.5 |
| 500 ps every 0.7 ns | 43.7 | -181.1 | -224.1 | 144.6 | -25.6 | -49.9 |
| 5 ns every 5.5 ns | 27.9 | -4681.1 | -4724.1 | 43.6 | -4455.3 | -4501.4 |

| Row | Limit | tt | ss |
|---|---|---|---|
| `pulse_excess_off` (ps) | at most 0 | 43.7 (missed), 500 ps every 0.7 ns | 144.6 (missed), 500 ps every 0.7 ns |
| `pulse_excess_low` (ps) | at most 0 | 8.6 (missed), 150 ps every 1.0 ns | -8.9, 200 ps every 0.7 ns |
| `pulse_excess_high` (ps) | at most 0 | 9.7 (missed), 150 ps every 1.0 ns | -7.5, 200 ps every 0.7 ns |

At ss with VPW = 0 V and A of 500 ps every 0.7 ns, the first pulse of Y falls 16.5 ps
after the second A of the train has risen (at 19.429 ns against 19.4125 ns), and the
second and third pulses of Y are 135.3 and 144.6 ps longer than A. At ss the shortest A gives
the shortest Y relative to A, because Y of a 150 ps A peaks at only 0.57 VDD (below).

## Minimum width of A

| Figure | Row | Limit | tt | ss |
|---|---|---|---|---|
| Output of `afkeep_and2dr_1` at 150 ps, share of VDD | `pulse_min_launch` | at least 0.9 | 1.022 | 0.0011 (missed) |
| Pulses on Y at 150 ps | `pulse_min_once` | exactly 1 | 1 | 1 |
| Peak of Y at 150 ps, share of VDD | none | | 0.984 | 0.574 |
| Peak of Y at 105 ps, share of VDD | `pulse_min_runt` | none | 0.724 | 0.219 |
| Output of `afkeep_and2dr_1` at 105 ps, share of VDD | none | | 0.0011 | 0.0009 |
| Narrowest A that fires the gate (ps) | `pulse_min_fire` | none | 130 | 210 |

A `MIN_A_WIDTH` of 150 ps does not fire the gate at ss, where the search finds 210 ps.

## Input edges

Every case gave exactly one pulse on Y for the rise of A and none for its fall, so all
twelve rows of `pulse_edges` are met at tt and ss. Y stayed at or below 0.26 % of VDD
during and after each fall at tt and at or below 0.40 % at ss, highest with the 0.3 ns edges.
