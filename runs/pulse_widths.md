# afkeep_pulse_1 widths over VPW

These figures are for `afkeep_pulse_1` as described in `afkeep/cells/pulse.py` at
commit 0187b6a (18 sites, 47.2 um2, bias device MNW beside F), after extraction.
`runs/pulse_sizing.md` gives the sizes and how they were chosen. The runs were made
on 2026-12-23 with a clean working tree at that commit, after `taskset -c 2-7 make
views`, one after the other:

    taskset -c 2-7 signoff sim signoff/pulse_corners.toml pulse --corner tt --at vpw_low=0.6,0.7,0.8,0.9,1.0,1.1,1.2 --out build/pulse/widths_tt
    taskset -c 2-7 signoff sim signoff/pulse_corners.toml pulse --corner ss --at vpw_low=0.6,0.7,0.8,0.9,1.0,1.08 --out build/pulse/widths_ss
    taskset -c 2-7 signoff sim signoff/pulse_corners.toml pulse --corner fs --at vpw_low=0.6,0.7,0.8,0.9,1.0,1.1,1.2,1.32 --out build/pulse/widths_fs
    taskset -c 2-7 signoff sim signoff/pulse_corners.toml pulse --corner ff_cold --at vpw_low=0.6,0.7,0.8,0.9,1.0,1.1,1.2,1.32 --out build/pulse/widths_ff_cold

`signoff/pulse_corners.toml` holds the benches of `signoff/pulse.limits.toml` with
the corners tt (1.2 V, 27 C), ss (1.08 V, 125 C), fs (1.32 V, 125 C) and ff_cold
(1.32 V, -40 C). Each generator of `benches/pulse.sp` drives A and B of an
`afkeep_and2dr_1`, and `afkeep.studies.pulsefigures` takes the width of Y at VDD/2.
The bench's `vpw_low` sets the bias of one generator, and `width_low_ps` is its
width. The other generator is held at VPW = VDD, and its width (`width_high_ps`)
was the same within 0.2 ps in every run.

## Width over VPW

| VPW (V) | tt (ps) | ss (ps) | fs (ps) | ff_cold (ps) |
|---|---|---|---|---|
| 0.6 | 322.0 | 460.8 | 242.4 | 223.0 |
| 0.7 | 258.9 | 394.4 | 213.3 | 173.7 |
| 0.8 | 235.5 | 369.0 | 199.1 | 154.5 |
| 0.9 | 225.1 | 357.9 | 191.7 | 145.4 |
| 1.0 | 220.0 | 352.9 | 187.6 | 140.7 |
| 1.08 | | 351.1 | | |
| 1.1 | 217.6 | | 185.3 | 138.2 |
| 1.2 | 216.5 | | 184.2 | 136.9 |
| 1.32 | | | 183.7 | 136.2 |
| Ratio, 0.6 V over VDD | 1.487 | 1.312 | 1.319 | 1.637 |

The width rises at every step as VPW falls, at every corner. Most of the rise lies
below 0.8 V, where the bias device runs near its threshold. The ratio misses the
specification's 1.4 at ss (and at fs, which has no row). `runs/pulse_sizing.md`
explains why no set of sizes meets it together with the `pulse_launch` rows.

Every point gave exactly one pulse while A was held high for 5 ns, and Y stayed
below 1 % of VDD after A fell. The launched `afkeep_and2dr_1` reached at least
1.02 VDD. With VPW at 0 V the pulse lasted as long as A, less the skew of the path
(`follow_off_ratio` 0.994 at tt, 0.991 at ss, 0.995 at fs, 0.996 at ff_cold). At
ff_cold the width at VDD is 136.2 ps, below the 150 ps of `pulse_width_high`, a row
that runs at tt and ss only.

## Width over VPW after the VPW arm (commit 13ea3a1)

Commit 13ea3a1 gave VPW a Metal1 arm to the next inner track, so that a router can
land on two tracks, and the router then wired the rest of the cell again. The same
four commands, on 2026-12-23 after `make views` at that commit (with `taskset -c 6`
or `taskset -c 7` in place of `2-7`), gave:

| VPW (V) | tt (ps) | ss (ps) | fs (ps) | ff_cold (ps) |
|---|---|---|---|---|
| 0.6 | 313.8 | 451.2 | 236.2 | 216.3 |
| 0.7 | 253.8 | 387.8 | 208.4 | 169.5 |
| 0.8 | 231.5 | 363.6 | 194.9 | 151.3 |
| 0.9 | 221.5 | 353.0 | 187.9 | 142.7 |
| 1.0 | 216.7 | 348.2 | 184.0 | 138.2 |
| 1.08 | | 346.5 | | |
| 1.1 | 214.4 | | 181.9 | 135.8 |
| 1.2 | 213.5 | | 180.8 | 134.6 |
| 1.32 | | | 180.4 | 134.0 |
| Ratio, 0.6 V over VDD | 1.470 | 1.302 | 1.309 | 1.614 |

The width still rises at every step as VPW falls. Every figure moved by less than
10 ps, and the ratio at ss fell from 1.312 to 1.302. The sections below are for
commit 0187b6a and were not run again.

## Launch of eight stages

    taskset -c 2-7 signoff sim signoff/pulse_corners.toml pulse_launch --corner CORNER --out build/pulse/launch_CORNER

for CORNER in tt, ss, fs and ff_cold, on the same commit.

| Figure | tt | ss | fs | ff_cold |
|---|---|---|---|---|
| Width ratio, stage 8 over 1, true rail, VPW = VDD | 1.095 | 1.005 | 1.112 | 1.113 |
| Width ratio, false rail, VPW = VDD | 1.083 | 1.080 | 1.089 | 1.092 |
| Width ratio, true rail, VPW = 0.6 V | 0.909 | 0.956 | 1.004 | 0.867 |
| Width ratio, false rail, VPW = 0.6 V | 0.907 | 1.031 | 0.987 | 0.848 |
| Latency per stage, true rail, VPW = VDD (ps) | 161.7 | 263.6 | 144.5 | 105.1 |
| Latency per stage, false rail, VPW = VDD (ps) | 172.0 | 285.5 | 154.0 | 112.3 |

The rows (0.9 to 1.1) hold at tt and ss. At fs and ff_cold, where they do not run,
the narrow pulse at VDD gives a first stage narrower than the chain's own width
(1.112 and 1.113), and at ff_cold the pulse at 0.6 V gives a wider one (0.867 and
0.848). The latency at 0.6 V differs from that at VDD by less than 0.4 ps.

## Never longer than A, one pulse per rise, minimum width of A

These come from the decks `benches/pulse_range.sp`, `benches/pulse_excess.sp`,
`benches/pulse_min.sp` and `benches/pulse_edges.sp` and the post script
`afkeep/studies/pulserange.py` of commit e8f9905 (branch h18/pbench), with
`min_a_width` set to 230p in the two decks that carry it. They ran on the extracted
netlists of commit 0187b6a through a configuration that includes
`signoff/pulse_corners.toml` and adds those four benches, with `signoff sim ...
pulse_range pulse_excess pulse_min pulse_edges --corner CORNER` at each corner. In
`pulse_excess` and `pulse_min`, A comes straight from a source with 25 ps ramps,
and its width is taken at VDD/2.

The excess is the width of Y less the width of A, worst over A high for 230 ps,
200 ps, 500 ps (each every 1.0 ns and every 0.7 ns) and 5 ns. A negative figure
means Y is the shorter.

| Figure | tt | ss | fs | ff_cold |
|---|---|---|---|---|
| Worst excess, VPW = 0 V (ps) | -13.4 | -24.3 | -12.2 | -11.2 |
| Worst excess, VPW = 0.6 V (ps) | -16.5 | -26.3 | -24.0 | -20.4 |
| Worst excess, VPW = VDD (ps) | -34.5 | -33.7 | -37.7 | -63.6 |
| Narrowest A that fires the gate, VPW = VDD (ps) | 120 | 190 | 110 | 85 |
| Gate output with A of 230 ps, share of VDD | 1.028 | 1.013 | 1.022 | 1.028 |
| Peak of Y with A of 161 ps, share of VDD | 1.040 | 0.933 | 1.020 | 1.002 |
| Gate output with A of 161 ps, share of VDD | 1.019 | 0.057 | 1.014 | 1.026 |
| Width ratio of `pulse_range` | 1.487 | 1.312 | 1.315 | 1.639 |

The worst case at VPW = 0 V is A high for 500 ps every 0.7 ns at every corner, where
A is low for only 200 ps. Y was never longer than A in any case, and the largest
excess found is -11.2 ps (ff_cold). With input edges of 0.3, 1 and 3 ns (10 to
90 %), at VPW = VDD and 0.6 V, every rise of A gave exactly one pulse and no fall
gave one, at all four corners. Y rose to at most 0.67 % of VDD after a fall.

One case outside these benches was run on the same netlist, in the decks of the S
runs of `runs/pulse_sizing.md`. A came through two `afkeep_inv_1` that drive three
generators (VPW = 0 V, 0.6 V and VDD) and was high for 500 ps every 0.7 ns, so that
it was low for about 190 ps at the cell. At ss the generator at VPW = VDD gave no
pulse on one rise of four, because F was not yet reset when A rose again. With two
generators on the pair, and at tt, fs and ff_cold with three, every rise gave one
pulse. A is 3.85 um of gate (0.50 um2 in the LEF), so a driver that keeps A low for
only 200 ps must be stronger than one `afkeep_inv_1` for three generators.
