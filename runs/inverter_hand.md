<!-- written by afkeep.char.hand (make handcheck); run it again rather than editing -->
# Hand check of the afkeep_inv_1 delay at tt

The delay of afkeep_inv_1 from A to Y in `lib/afkeep_tt.lib` is compared with a figure worked out
from the drive current of the extracted cell. The output moves from its rail to half the swing in 6
equal steps, each at the mean of the DC currents at its two ends, with the input held at its new
level. The capacitance is the 60 fF load and the 0.813 fF of extracted wiring on Y. The table point
is the 20 ps input into 60 fF. The hand figure leaves out the drain junctions and the input ramp, so
it is expected below the table.

Made by this command, on the netlist that `signoff extract signoff/afkeep.toml` writes:

    python -m afkeep.char.hand --netlist build/extracted/afkeep_inv_1.spice --lib lib/afkeep_tt.lib --out runs/inverter_hand.md

The checked-out commit was 8313995, with no file changed.

| Output edge | Hand (ps) | Table (ps) | Hand over table |
|---|---|---|---|
| rise | 167.6 | 185.5 | 0.904 |
| fall | 133.5 | 150.3 | 0.888 |
