# afkeep_pulse_1 widths over VPW

These widths are for `afkeep_pulse_1` as described in `afkeep/cells/pulse.py`
(15 sites, 39.3 um2), after extraction. Each generator drives A and B of an
`afkeep_and2dr_1` as in `benches/pulse.sp`, and the width is taken at VDD/2 by
`afkeep.studies.pulsefigures`. They come from these runs on
the working tree that became commit c6859d7, on 2026-12-23:

    .venv/bin/python -m afkeep.build --out build
    signoff extract signoff/afkeep.toml afkeep_pulse_1
    signoff sim signoff/afkeep.toml pulse --corner tt --at vpw_low=0.6,0.7,0.8,0.9,1.0,1.1,1.2 --out build/pulse/sweeptt
    signoff sim signoff/afkeep.toml pulse --corner ss --at vpw_low=0.5,0.6,0.7,0.8,0.9,1.0,1.08 --out build/pulse/sweepss

The bench's `vpw_low` sets the bias of one generator, and `width_low_ps` is its
width. The ss column has one point below the specified range (0.5 V).

| VPW (V) | tt, 1.2 V, 27 C (ps) | ss, 1.08 V, 125 C (ps) |
|---|---|---|
| 0.5 | | 730.4 |
| 0.6 | 309.8 | 538.6 |
| 0.7 | 281.3 | 509.3 |
| 0.8 | 274.9 | 500.8 |
| 0.9 | 272.3 | 497.0 |
| 1.0 | 270.9 | 494.8 |
| 1.08 | | 493.8 |
| 1.1 | 270.0 | |
| 1.2 | 269.5 | |

Every point gave exactly one pulse while A was held high for 5 ns, and Y stayed
below 0.8 % of VDD after A fell. With VPW at 0 V the pulse lasted as long as A
(`follow_off_ratio` 1.0002 at tt and 1.0032 at ss).

The width hardly moves above 0.8 V, because the series device MND (0.15 um) limits
the pulldown of F there, and rises steeply below 0.7 V as the bias device runs out
of overdrive. At ss and 0.6 V the width is 538.6 ps against the limit of 550 ps of
`pulse_width_low`.

## Launch of eight stages

`benches/pulse_launch.sp` launches two eight-stage chains of `afkeep_and2dr_1`,
one with VPW at VDD and one at 0.6 V, with waves 1.0 ns apart:

    signoff sim signoff/afkeep.toml pulse_launch --corner tt --out build/pulse/simtt
    signoff sim signoff/afkeep.toml pulse_launch --corner ss --out build/pulse/simss2

| Figure | tt, VPW = VDD | tt, 0.6 V | ss, VPW = VDD | ss, 0.6 V |
|---|---|---|---|---|
| Width ratio, stage 8 over 1, true rail | 1.008 | 0.925 | 0.945 | 0.925 |
| Width ratio, false rail | 1.020 | 0.939 | 1.027 | 1.009 |
| Latency per stage, true rail (ps) | 161.7 | 161.7 | 263.7 | 263.7 |
| Latency per stage, false rail (ps) | 172.1 | 172.2 | 286.0 | 286.1 |

The chain settles to its own width whatever the pulse, so a pulse wider than that
width gives a ratio below 1. The pulse is wider than the chain's pulse (about 448 ps
at ss) at both ends of the bias range at ss, and at 0.6 V at tt.
