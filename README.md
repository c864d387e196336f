# Afkeep

Afkeep is a radiation-hardened library of self-resetting dual-rail domino cells for
the IHP SG13G2 process, for detector read-out ASICs. The cells follow the
asynchronous wave-pipeline (AWPCMOS) style of the dissertation *Asynchronous Wave
Pipelines for Energy Efficient Gigahertz VLSI*: data travels as waves of pulses, every
gate precharges itself after it fires, each dual-rail pair has cross-coupled keepers,
and every NMOS pulldown path has the same number of series devices. The cells sit on
a 13-track template of their own that gives every cell closed p+ and n+ guard rings.

The library is generated from Python 3.11 sources. Each cell has one circuit
description, from which its schematic netlist is written, and a layout generator that
places the same devices. Every view is rebuilt from source and judged by `signoff`.

## Setting up

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice, KLayout, Magic,
Netgen, OpenROAD and Icarus Verilog (`iverilog` and `vvp`) on the path, OpenROAD-flow-scripts under `FLOW_HOME` (for the
kit platform's technology LEF), and the `signoff` command. `make` and `make test`
build the Python virtual environment `.venv` from `requirements.txt` when it is
missing, so these two commands do all the set-up:

    make          # build every view into build/, run the pin-access check and signoff
    make test     # run the tests

`make` also characterises every cell at tt, ss and fs on the netlists that
`signoff extract` writes (`python -m afkeep.char`, about 9 minutes on two cores) and
writes `build/lib/afkeep_CORNER.lib`, which signoff compares with the committed
`lib/` files. `make block` writes the netlist of the block tree4, copies the kit's ihp-sg13g2
ORFS platform with the Afkeep cells into `build/block/platform`, places and routes
the block, and checks that the flow left its netlist unchanged apart from tap and
fill cells (`doc/block.rst`). `make` runs it before signoff, whose routed check
judges the result. `make update` copies rebuilt views over the committed ones after a
generator has changed, the Liberty files first, because the Verilog view takes its
`specify` delays from `lib/afkeep_tt.lib`. `make pinaccess` places every row cell in R0 and MX rows and checks with
OpenROAD's pin access that each signal pin has two access points on track. `make`
runs signoff on `signoff/afkeep.toml` (tt and ss) and on `signoff/hardening.toml`,
which adds the fs corner and the hold benches. `make sizing` repeats the sizing runs
of `afkeep_and2dr_1` on its extracted netlist and rewrites `runs/and2dr_sizing.md`, and
`make handcheck` works out the delay of `afkeep_inv_1` by hand from its extracted
netlist and rewrites `runs/inverter_hand.md`.
Three studies are not part of `make` and each has a virtual environment of its
own: `make comparison` characterises `sg13g2_inv_1` and `sg13g2_and2_1` the same
way and rewrites `doc/kit_comparison.rst`, `make charlib` characterises
`afkeep_inv_1` a second time with CharLib (`requirements-charlib.txt`), and
`make pdkmaster` draws `afkeep_inv_1` with PDKMaster and c4m-flexcell
(`requirements-pdkmaster.txt`) and judges it with signoff. lctime, the
characteriser first chosen for the second opinion, has no release that PyPI serves
to this machine, so CharLib, the nearest open characteriser that is served and
drives ngspice, stands in (`doc/characterisation.rst`).

Only a last line of `SIGNOFF PASS` from `signoff run` means that the library
is signed off. `SIGNOFF OPEN` means that everything that failed is on the list of
open items in `signoff/pending`, which also names every cell, study and fault of the
specification that is not built yet.

## Cells

| Cell | Function | Sites | Layout route | Reason |
|---|---|---|---|---|
| `afkeep_inv_1` | Y = !A | 5 | klayout.db | the PDKMaster route fails drc, lvs and lef on the template |
| `afkeep_and2dr_1` | Y = A & B, Y_N = A_N \| B_N | 32 | klayout.db | no c4m-flexcell generator for dual-rail domino cells |
| `afkeep_pulse_1` | one pulse on Y for each rise of A, width set by VPW | 18 | klayout.db | not tried, because the inverter failed |
| `afkeep_tap_1` | rings, rails and ties | 3 | klayout.db | not tried, because the inverter failed |
| `afkeep_fill_1`, `_2`, `_4` | rings, rails and implants | 1, 2, 4 | klayout.db | not tried, because the inverter failed |

| Route | Status | What failed | Cell the library uses |
|---|---|---|---|
| PDKMaster 0.12.1, c4m-flexcell 0.4.7, c4m-pdk-ihpsg13g2 0.1.3 | installs and generates; fails signoff | With the template's 0.44 um rails the inverter breaks 11 DRC rules (24 markers: Gat.c 2, pSD.i 1, Cnt.f 2, CntB.a 4, CntB.a1 2, CntB.b2 2, CntB.d 4, CntB.j 2, M1.c1 2, LU.a 1, CntB.h1 2), LVS finds Y shorted to VDD and VSS, and lef fails because the route writes no LEF. drc and lvs pass only with rails of 1.115 um or more, off the template (`runs/pdkmaster.md`). | the klayout.db cell |

The cells, their sizes and their figures are described in `doc/cells.rst`, their
characterisation and the comparison with the kit's cells in
`doc/characterisation.rst`, the routed block in `doc/block.rst`, the template in `doc/template.rst`, and the design
review in `doc/design_review.rst`.
