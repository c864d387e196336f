# First cells through signoff

Run: `bash .ci/run` in a fresh clone of commit 2d0780c with an empty HOME, held to two
cores with `taskset -c 0,1`, on 2026-12-22. Its last signoff line was
`SIGNOFF OPEN afkeep (not signed off): 9 passed; open: routed, liberty, arcs`.

## chain8 after extraction

| Figure | tt, 1.20 V, 27 C | ss, 1.08 V, 125 C |
|---|---|---|
| Latency per stage, true rail (ps) | 165.8 | 272.4 |
| Latency per stage, false rail (ps) | 164.8 | 271.0 |
| Pulse width after stage 1, true rail (ps) | 231.9 | 371.9 |
| Pulse width after stage 8, true rail (ps) | 230.5 | 371.9 |
| Width ratio, true rail | 0.994 | 1.000 |
| Pulse width after stage 1, false rail (ps) | 249.4 | 397.2 |
| Pulse width after stage 8, false rail (ps) | 247.0 | 396.6 |
| Width ratio, false rail | 0.990 | 0.998 |
| Highest level of both rails together (share of VDD) | 0.0032 | 0.0030 |

## Areas beside the kit's cells

| Cell | Size (um) | Area (um2) | Kit cell | Kit area (um2) | Ratio |
|---|---|---|---|---|---|
| `afkeep_inv_1` | 2.40 x 5.46 | 13.10 | `sg13g2_inv_1` | 5.44 | 2.4 |
| `afkeep_and2dr_1` | 15.36 x 5.46 | 83.87 | `sg13g2_and2_1` | 9.07 | 9.2 |

The kit areas are the SIZE of the cells in the kit's LEF. `afkeep_and2dr_1` has 33
transistors and two guard rings, against the six transistors of `sg13g2_and2_1`.

## CI time on two cores

| Stage | Seconds |
|---|---|
| Install (virtual environment and packages) | 12 |
| `make test` | 3 |
| Layouts and views (`python -m afkeep.build`) | about 32 |
| `signoff run signoff/afkeep.toml` | about 70 |
| Whole run | 117 |
