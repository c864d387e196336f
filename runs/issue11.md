# Pin access and Metal2 of the drawn cells

The figures below compare the LEF of commit 672fc36 (before) with the LEF built from
the re-routed cells (after). Both were judged with the same tools:

    python -m afkeep.views.pins --list LEF
    python -m afkeep.studies.pinaccess --lef LEF --out FOLDER

The old LEF has no track file of its own, so `lef/afkeep_tracks.tcl` was copied beside
it. The OpenROAD runs were held to two cores with `taskset -c 0,1` on 2026-12-23.

## Via1 landings (`afkeep.views.pins`)

Each landing is a Via1 on an inner vertical track with its Metal1 pad inside the pin,
its Metal2 pad clear of other nets' Metal2, and a clear Metal2 run along the track.
The run must be at least 0.72 um (the Metal2 minimum area over the wire width).

| Pin | Before: track (run, um) | After: track (run, um) |
|---|---|---|
| `afkeep_inv_1` A | 0.72 (5.46); track 1.20 has no pad of 0.29 x 0.21 | 0.72 (5.46), 1.20 (5.46) |
| `afkeep_inv_1` Y | 1.20 (5.46), 1.68 (5.46) | 1.20 (5.46), 1.68 (5.46) |
| `afkeep_and2dr_1` A | 2.64 (3.41), 4.56 (1.34) | 2.64 (3.17), 4.56 (1.63) |
| `afkeep_and2dr_1` A_N | 12.24 (0.74); 11.28 only 0.695 | 12.24 (1.32), 12.72 (1.39) |
| `afkeep_and2dr_1` B | 5.04 (1.78); 4.08 pad blocked | 4.08 (3.79), 5.04 (3.79) |
| `afkeep_and2dr_1` B_N | none; 10.80 and 12.24 pads blocked | 10.80 (1.74), 11.28 (1.36) |
| `afkeep_and2dr_1` Y | 6.48 (2.30), 7.44 (1.82) | 6.48 (2.78), 6.96 (2.78) |
| `afkeep_and2dr_1` Y_N | 7.92 (1.60), 8.88 (1.24) | 8.40 (2.90), 8.88 (2.90) |

Before, four pins failed the rule. After, every pin passes.

## Vertical tracks free of cell Metal2 (`afkeep.views.pins --list`)

A track is free where a Metal2 wire on it keeps its spacing from every Metal2 of the
cell, pins included.

| `afkeep_and2dr_1` | Before | After |
|---|---|---|
| Tracks over the cell | 32 | 32 |
| Free over the whole height | 2 | 4 |
| Free over the pin band (1.93 to 2.89 um) | 17 | 18 |

The cell still needs horizontal Metal2 for its long nets (R, X, X_N and M), so most
tracks stay blocked somewhere over its height. This stands as an open item.

## OpenROAD pin access (`afkeep.studies.pinaccess`)

Every row cell was placed in an R0 row and in an MX row between tap cells. The counts
are the access points that OpenROAD's `pin_access` gave each pin, and how many of
them lie on a vertical Metal2 track. The counts were the same in R0 and MX.

| Pin | Before: points, on track | After: points, on track |
|---|---|---|
| `afkeep_inv_1` A | 3, 3 (one track) | 5, 5 |
| `afkeep_inv_1` Y | 7, 7 (one track) | 6, 6 (one track) |
| `afkeep_and2dr_1` A | 5, 5 | 3, 3 |
| `afkeep_and2dr_1` A_N | 3, 3 | 5, 5 |
| `afkeep_and2dr_1` B | 6, 4 | 6, 2 |
| `afkeep_and2dr_1` B_N | 1, 0 | 5, 5 |
| `afkeep_and2dr_1` Y | 3, 3 | 11, 8 |
| `afkeep_and2dr_1` Y_N | 4, 4 | 5, 2 |

Before, B_N failed in both orientations. After, every pin has at least two access
points on track in R0 and in MX. OpenROAD stops once a pin has a few access points,
so the counts are not every landing that the pin offers. The off-track points of B,
Y and Y_N after the change lie on the pins' own Metal2, which the router left
between tracks. The access points of `afkeep_and2dr_1` after the change, in um from
the cell origin in R0, with the layer on which OpenROAD reaches them:

| Pin | On track | Off track |
|---|---|---|
| A | (2.64, 2.10), (2.64, 2.52), (4.56, 2.52) on Metal1 | none |
| A_N | (11.28, 2.10), (12.24, 2.10), (12.72, 2.52) on Metal1; (10.32, 3.78), (10.80, 3.78) on Metal2 | none |
| B | (5.04, 2.10), (4.56, 2.10) on Metal1 | four on Metal2 at x = 3.84 |
| B_N | (10.80, 2.10), (10.80, 2.52), (10.80, 2.04), (10.80, 2.60), (11.28, 2.60) on Metal1 | none |
| Y | eight on Metal1 at x = 6.48 and 6.96 | three on Metal2 at x = 7.085 |
| Y_N | (8.88, 2.10) on Metal1, (9.36, 1.26) on Metal2 | three on Metal2 at x = 8.16 |

The run took 9 s on the old LEF and 5 s on the new one.

## chain8 after the re-route

`signoff run signoff/afkeep.toml` on the re-routed cells passed drc, abutment, lvs,
pex, lef, original, rebuilt, logic and spec as before.

| Figure | tt | ss |
|---|---|---|
| Latency per stage, true rail (ps) | 166.9 | 273.3 |
| Latency per stage, false rail (ps) | 169.3 | 275.2 |
| Width ratio, true rail | 0.996 | 0.996 |
| Width ratio, false rail | 0.994 | 1.002 |
| Highest level of both rails together (share of VDD) | 0.0041 | 0.0047 |

The figures come from `build/signoff/afkeep/spec/values.csv` of that run, made on
eight cores.

## CI

`bash .ci/run` in a fresh clone of commit 2ed95db with an empty HOME, held to two
cores, passed in 163 s: install 8 s, `make test` 40 s (198 tests), then `make`
(views, pin access and signoff) 115 s. Its last signoff line was
`SIGNOFF OPEN afkeep (not signed off): 9 passed; open: routed, liberty, arcs`.
