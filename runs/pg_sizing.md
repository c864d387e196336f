# Sizing runs of `afkeep_pg_1`

All runs are on the schematic netlist written from the circuit description (no
parasitics), with the kit's ngspice models (`cornerMOSlv.lib`, PSP through OSDI),
one ngspice process with `set num_threads=1` on cores 4 and 5, and the deck
`benches/chain8_pg.sp` with the widths of each set written into the description. The
runs were made on branch h6/pg, based on commit 13ea3a1, before this change was
committed. The driver that wrote the decks was a scratch script and is not kept, so
each set below lists its widths against the committed description.

The deck changed twice during the runs, and each row names its version:

- v1: three shaping stages, one pair of `afkeep_inv_1` for A and B of the first.
- v2: three shaping stages, a pair of `afkeep_inv_1` for each input pin. With v1 the
  set `two_stacks_g10` lost the P_N pulse of the second shaping stage at ss, because
  the G_N pulse on A_N ended before the late P_N pulse on B_N had discharged PX_N.
- v3 (committed): five shaping stages, a pair for each pin. With three, the width
  ratio of G was 0.924 at fs, because the source pulse had not settled by stage 1.

## Sets

| Set | Widths (um) that differ from the committed description |
|---|---|
| base | one lockout stack per P node (B 1.2, B_N 1.5, precharge 1.74); P inverter NMOS 3.0 in 3 fingers, PMOS 1.6; G inverter PMOS 1.2; P lockout on B and B_N 1.2 |
| two_stacks | two stacks per P node, B 0.95, B_N 1.45, precharge 1.74 each; P inverter PMOS 1.6; G inverter PMOS 1.2 |
| two_stacks_inv12 | as two_stacks, P inverter PMOS 1.2 |
| two_stacks_light | as two_stacks, B 0.8, B_N 1.2 |
| two_stacks_inv12_g10 | as two_stacks_inv12, G inverter PMOS 1.0 |
| eq12_g10 | two stacks per P node, B 1.2, B_N 1.2; P inverter PMOS 1.6; G inverter PMOS 1.0 |
| eq12_g10_pi18 | as eq12_g10, P inverter PMOS 1.8 in 2 fingers |
| eq12_g10_pi20 | as eq12_g10, P inverter PMOS 2.0 in 2 fingers |
| cur5 | as eq12_g10_pi18 |
| final | none |

## Figures

Latency per stage in ps (G / P), width ratios of G, G_N, P and P_N, and the stage
margins of the G and P pairs in ps.

| Set | Deck | Corner | Latency | Width ratios | Margin G / P |
|---|---|---|---|---|---|
| base | v1 | tt | 158.8 / 156.9 | 1.463, 1.503, 1.452, 1.490 | -1.5 / -35.0 |
| two_stacks | v1 | tt | 174.7 / 173.3 | 0.994, 1.005, 1.004, 1.010 | -6.3 / 14.8 |
| two_stacks_inv12 | v1 | tt | 197.3 / 195.7 | 0.993, 1.002, 0.995, 0.996 | 1.1 / 76.4 |
| two_stacks_light | v1 | tt | 171.6 / 170.2 | 1.014, 1.032, 1.023, 1.032 | -4.1 / 4.2 |
| two_stacks_inv12_g10 | v1 | tt | 199.0 / 197.3 | 0.993, 0.999, 0.992, 0.995 | 8.9 / 79.4 |
| eq12_g10 | v1 | ss | 284.7 / 282.5 | 1.019, 1.005, 1.002, 1.016 | 4.2 / 48.0 |
| eq12_g10_pi20 | v1 | ss | 266.0 / 264.5 | 1.026, 1.018, 1.012, 1.040 | 2.1 / 12.6 |
| eq12_g10_pi18 | v1 | ss | 273.1 / 271.4 | 1.021, 1.010, 1.007, 1.029 | 2.3 / 20.9 |
| eq12_g10 | v2 | ss | 284.4 / 282.2 | 1.007, 1.003, 1.000, 1.014 | 4.3 / 46.4 |
| cur5 | v3 | fs | 148.9 / 147.9 | 0.987, 0.996, 0.998, 1.004 | 0.8 / 16.4 |
| final | v3 | tt | 169.8 / 168.8 | 1.001, 1.000, 0.999, 1.012 | 6.1 / 10.4 |
| final | v3 | ss | 273.5 / 271.9 | 1.003, 0.996, 0.995, 1.011 | 9.0 / 23.6 |
| final | v3 | fs | 150.9 / 150.0 | 0.990, 0.995, 0.997, 1.006 | 5.4 / 19.8 |

In every run above the both-rails fractions were at most 0.019 and the quiet
fraction at most 0.019. At ss the same set on v1 and v2 differed by less than 1 ps
in latency.

## Input loads

Charge of a 100 ps ramp over VDD into one pin with every other input low, the
larger of rise and fall, on the schematic, from a scratch deck of four cells.

| Set | Corner | A | A_N | B | B_N |
|---|---|---|---|---|---|
| cur5 | tt | 3.68 | 3.68 | 15.0 | 15.8 |
| final | tt | 3.68 | 3.68 | 15.2 | 15.5 |
| final | ss | 3.63 | 3.63 | 14.3 | 14.6 |

B_N fires G_N on its own through the always-on pad, so its figure holds the charge
of that wave.

## Why these sizes

- Two lockout stacks per P node (`two_stacks`): with one stack the pullup of the P
  nodes took 127 ps at tt against a pulldown of 73 ps, the P margin was -35 ps and
  the pulses grew by about 30 ps a stage (`base`).
- B and B_N devices of equal width in the P stacks (`eq12_g10`): the total lockout
  width of both rails is the same as `two_stacks`, and the unequal set loaded B_N
  1.7 um more than B.
- P inverter PMOS 1.8 in 2 fingers (`eq12_g10_pi18`): the P rails drive the heavy B
  pins and set the pace of the chain, 282 ps a stage at ss with 1.6 um, close to the
  300 ps limit. At 2.0 um the width ratio of P_N reached 1.040 at ss and the P
  margin fell to 12.6 ps; at 1.2 um the latency passed 195 ps at tt.
- G inverter PMOS 0.9 (`final`): the G rails arrive 20 to 45 ps before the P rails,
  so a slower rise of G costs no latency, and the G margin at fs rose from 0.8 ps
  (`cur5`, 1.0 um) to 5.4 ps.
- P lockouts 1.25 on B and 1.15 on B_N (`final`): B_N drew 5 % more charge than B in
  `cur5`, and 2 % in `final`.

## Layout

The cell was not routed, so none of these sizes has been confirmed on an extracted
netlist. The cell router (`afkeep/layout/router.py`) was tried on these floor
plans, each with the full rip-up schedule, stopped after 4 to 11 minutes without a
complete wiring, and in single passes without rip-up to count the nets that found no
path:

| Floor plan | Sites | Result |
|---|---|---|
| G half as `afkeep_and2dr_1`, P half to its right | 66 | 18 rip-ups in 4 min, not converging |
| inverters at both ends, stacks and pulldowns in the middle | 66, 78, 88 | 30 and more rip-ups, 5 to 9 nets failing in single passes |
| as above, B and B_N (and A_N, A) on Metal2 bridges between the pairs | 72, 78, 88 | 8 to 11 nets failing in single passes |
| the committed one: each pair routed as a half of its own, inputs joined on Metal2 bars | 41 + 36, 44 + 36, 49 + 36 | the P half did not converge in 10 minutes (24 to 63 rip-ups), mostly PR, PX and B_N |

The busiest vertical cut of the one-row floor plans crosses 8 nets (the G pair's
GX, GX_N and GR, the four inputs and a local net), against 5 in `afkeep_and2dr_1`,
and only two Metal1 tracks run between the gate contact rows.
