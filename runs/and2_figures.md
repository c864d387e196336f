# Input capacitance, energy and leakage of afkeep_and2dr_1 beside sg13g2_and2_1

The cell measured is the committed afkeep_and2dr_1, with two lockout stacks of three
PMOS devices on each of X and X_N, before the smallest lockout. The figures come from
`benches/and2_figures.sp` on the extracted netlists, run in a clone of commit 4ae5bc5
with the bench and its rows added, on 2026-12-23:

    make views
    signoff sim signoff/afkeep.toml and2_figures --corner tt
    signoff sim signoff/afkeep.toml and2_figures --corner ss

The commands took 71 s (tt) and 76 s (ss) on one core, extraction included. The
values are from `run.log` of each corner in `build/signoff/afkeep.sim.and2_figures/spec/`.

## Input capacitance

The charge that an ideal source delivers into a pin over 2 ns from the start of a
full ramp of 100 ps is divided by VDD. Every other input of the cell is low. The
figure of a pin is the larger of its rising and falling charge.

| Pin (fF) | tt rise | tt fall | tt figure | ss rise | ss fall | ss figure |
|---|---|---|---|---|---|---|
| A | 5.77 | 5.70 | 5.77 | 5.53 | 5.46 | 5.53 |
| A_N | 10.00 | 10.00 | 10.00 | 9.72 | 9.72 | 9.72 |
| B | 5.94 | 6.17 | 6.17 | 5.77 | 5.98 | 5.98 |
| B_N | 5.15 | 5.38 | 5.38 | 4.98 | 5.20 | 5.20 |
| A of sg13g2_and2_1 | 1.80 | 1.89 | 1.89 | 1.76 | 1.84 | 1.84 |
| B of sg13g2_and2_1 | 2.05 | 1.99 | 2.05 | 1.97 | 1.91 | 1.97 |

The rise gives the figure for A and for the kit's B, and the fall for B, B_N and the
kit's A. The two charges of A_N agree to 0.03%.

A_N is the only pin whose ramp fires an output (`fires_an` = 1 at both corners). It
pulls X_N down through the dummy-balanced pair on its own, so the false rail fires, R
falls and X_N recovers when A_N falls. Its figure holds the charge of that switching,
which is why it is 1.7 times that of A.

The worst input is A_N, at 10.00 fF (tt) and 9.72 fF (ss), so the cell does not meet
the target of 5.7 fF (`and2dr_input_cap`, a stretch row). Of the inputs that leave
the outputs quiet, B is also over the target at both corners and A is over it at tt.

## Energy per wave

The cell under test has its own supply and is driven by the shaped waves of chain8
into the load of a chain8 stage. Its supply charge is integrated over a window of
1 ns that opens 100 ps before its input crosses VDD/2, and is multiplied by VDD. The
kit's cell is driven and loaded as in `kit_and2`, and its window holds one rise and
one fall of its output.

| Figure (fJ) | tt | ss |
|---|---|---|
| afkeep_and2dr_1, true wave | 74.70 | 59.44 |
| afkeep_and2dr_1, false wave | 75.81 | 60.11 |
| afkeep_and2dr_1, mean (`energy_wave_fj`) | 75.26 | 59.77 |
| sg13g2_and2_1, one rise and one fall (`kit_energy_fj`) | 35.70 | 28.31 |

## Leakage

Leakage is the current of each cell's own supply at the operating point. A transient
is not used because the inner nodes of series stacks drain slowly after a code is
applied. In a copy of the leakage part of the deck, with the code applied at 0.5 ns
and averaged over windows up to 20 us, code 01 of afkeep_and2dr_1 drew 25.4 nA over
4 to 8 ns, 2.72 nA over 50 to 100 ns and 0.566 nA over 2.5 to 5 us at tt, against
0.547 nA at the operating point. Over 10 to 20 us every code was within 0.2% of its
operating-point value at tt, and over 2.5 to 5 us within 0.01% at ss.

| Supply current (nA) | tt | ss |
|---|---|---|
| afkeep_and2dr_1, every input low (`leak_idle_na`) | 0.553 | 1.707 |
| afkeep_and2dr_1, code 00 | 0.496 | 2.884 |
| afkeep_and2dr_1, code 01 | 0.547 | 4.051 |
| afkeep_and2dr_1, code 10 | 0.580 | 3.402 |
| afkeep_and2dr_1, code 11 | 0.510 | 3.132 |
| sg13g2_and2_1, both inputs low (`kit_leak_na`) | 0.0962 | 0.471 |
| sg13g2_and2_1, code 01 | 0.0962 | 0.540 |
| sg13g2_and2_1, code 10 | 0.0945 | 0.530 |
| sg13g2_and2_1, code 11 | 0.112 | 0.777 |

Codes are written as A then B.

## Second calculation of the input capacitance of B

The same deck runs an AC analysis of a separate afkeep_and2dr_1 from the same
extracted netlist, with A, A_N and B_N low. At each of eleven bias points of B from
0 to VDD, the capacitance is the imaginary part of the current of B at 100 MHz over
2 pi f. The mean of this small-signal capacitance over the swing, by the trapezoid
rule, is the charge of a full ramp over VDD, which is what the transient measures.

| Figure | tt | ss |
|---|---|---|
| Transient, larger of rise and fall (fF) | 6.17 | 5.98 |
| AC, mean over the swing (fF) | 6.12 | 5.94 |
| AC over transient (`and2dr_cap_b_ac`, 0.8 to 1.25) | 0.991 | 0.992 |

The two agree within 1%. The mean is needed because the capacitance moves with the
bias. In a copy of the tt deck that printed each point, it was 6.58 fF with B at 0 V,
6.45 fF at 0.6 V and 5.25 fF at 1.2 V. It falls as the PMOS devices on B turn off,
while the NMOS on B forms little channel because its source follows X at about VDD. At 0 V it was 6.58 fF from 1 MHz to 100 MHz
and 6.50 fF at 1 GHz, so 100 MHz is within the quasi-static range.
