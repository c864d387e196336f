# Arrival bench of afkeep_and2dr_1

These figures are for `afkeep_and2dr_1` after extraction, driven as in
`benches/arrival.sp` and read by `afkeep.studies.arrival`. They come from these
runs on commit 4198520 with a clean working tree, one after the other on the
eight-core development machine, on 2026-12-23, with the views that `make views` had
built from the same generators:

    signoff sim signoff/afkeep.toml arrival --corner tt --out /tmp/arrival/tt
    signoff sim signoff/afkeep.toml arrival --corner ss --out /tmp/arrival/ss

Each run took about 170 s. Two runs started at the same time in the same working
tree gave `SIGNOFF ERROR: there is no bench arrival` for one of them, so the corners
are run one at a time.

## Rows

| Row | Limit | tt, 1.2 V, 27 C | ss, 1.08 V, 125 C |
|---|---|---|---|
| `arrival_delay_min_y` (ps) | none | 147.5 | 238.2 |
| `arrival_delay_max_y` (ps) | none | 168.5 | 269.6 |
| `arrival_spread_y` (ps) | none | 21.0 | 31.4 |
| `arrival_delay_min_yn` (ps) | none | 64.3 | 167.1 |
| `arrival_delay_max_yn` (ps) | none | 175.9 | 279.2 |
| `arrival_spread_yn` (ps) | none | 111.6 | 112.1 |
| `arrival_quiet` | at most 0.1 | 0.0046 | 0.0045 |

The firing output fell at least 1428 ps (tt) and 1147 ps (ss) before the next wave
started (`gap_min_ps`), so every wave ended and the cell reset before the next.

## Delay of each wave

The delay runs from the 50 % crossing of the later input at the cell's pin to the 50 %
crossing of the output that fires (Y in the code 11, Y_N otherwise). The lateness is
set at the ideal sources, and the bench prints what reaches the pins as A less B
(`skew_*_ps`). Codes are written as A then B.

| Code | Late input | At the sources (ps) | tt, A less B (ps) | tt, delay (ps) | ss, A less B (ps) | ss, delay (ps) |
|---|---|---|---|---|---|---|
| 00 | none | 0 | 0.0 | 170.7 | 0.0 | 275.8 |
| 00 | A | 30 | 29.9 | 139.7 | 29.7 | 244.7 |
| 00 | A | 60 | 60.6 | 108.6 | 59.9 | 213.3 |
| 00 | A | 100 | 102.0 | 68.8 | 100.9 | 172.5 |
| 00 | B | 30 | -29.9 | 175.9 | -29.4 | 279.0 |
| 00 | B | 60 | -60.6 | 173.0 | -59.9 | 278.2 |
| 00 | B | 100 | -102.0 | 173.5 | -100.9 | 279.2 |
| 01 | none | 0 | -7.1 | 171.9 | -11.7 | 277.7 |
| 01 | A | 30 | 24.9 | 165.7 | 22.2 | 271.6 |
| 01 | A | 60 | 54.9 | 162.5 | 52.0 | 265.2 |
| 01 | A | 100 | 95.2 | 161.1 | 92.0 | 261.7 |
| 01 | B | 30 | -34.3 | 166.1 | -36.4 | 270.8 |
| 01 | B | 60 | -63.8 | 163.3 | -66.0 | 267.2 |
| 01 | B | 100 | -104.3 | 162.2 | -105.8 | 265.7 |
| 10 | none | 0 | 5.9 | 167.0 | 9.5 | 269.7 |
| 10 | A | 30 | 34.0 | 135.8 | 36.5 | 238.2 |
| 10 | A | 60 | 63.8 | 105.2 | 66.0 | 207.9 |
| 10 | A | 100 | 104.3 | 64.3 | 105.8 | 167.1 |
| 10 | B | 30 | -25.2 | 171.1 | -22.1 | 276.1 |
| 10 | B | 60 | -54.9 | 171.1 | -52.0 | 276.0 |
| 10 | B | 100 | -95.3 | 171.1 | -92.0 | 276.1 |
| 11 | none | 0 | -2.1 | 168.5 | -3.9 | 269.6 |
| 11 | A | 30 | 28.9 | 152.1 | 28.6 | 245.4 |
| 11 | A | 60 | 58.4 | 150.2 | 57.8 | 241.4 |
| 11 | A | 100 | 99.0 | 149.5 | 97.4 | 239.5 |
| 11 | B | 30 | -29.3 | 151.2 | -28.8 | 244.7 |
| 11 | B | 60 | -58.4 | 147.7 | -57.8 | 239.4 |
| 11 | B | 100 | -99.0 | 147.5 | -97.4 | 238.2 |

In the codes 00 and 10 the path of X_N through A_N is cut by B, so Y_N fires on B_N
alone. A late A or A_N then only shortens the delay counted from it, by about its
lateness, and these waves give the shortest Y_N delays and most of the Y_N spread.
With B_N late, an early A_N or A lengthens the delay from B_N over the waves with
both rails together, by 2 to 5 ps at tt and 2 to 6 ps at ss.

In the code 01 Y_N waits for the later of A_N and B. A late B delays Y_N by its whole
lateness, 162.2 to 166.1 ps after B at tt and 265.7 to 270.8 ps at ss. In the codes
01 and 11 the delay from the later input is longest with both rails together, and an
input that arrives 30 ps or more ahead shortens it by up to 11 ps (01) and 21 ps (11)
at tt.

In the codes 01 and 10 the lateness at the pins differs from that set at the sources
by up to 7.1 ps at tt and 11.7 ps at ss, although every rail has a source of the same
kind and the same load. The cell loads its inputs differently in each code. In the codes 00
and 11 it differs by at most 2.1 ps at tt and 3.9 ps at ss. In a first version of the
deck, in which each source drove one input of the cell alone, the B rails arrived 8
to 15 ps after the A rails at tt.
