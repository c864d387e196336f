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
Netgen and OpenROAD on the path, OpenROAD-flow-scripts under `FLOW_HOME` (for the
kit platform's technology LEF), and the `signoff` command. `make` and `make test`
build the Python virtual environment `.venv` from `requirements.txt` when it is
missing, so these two commands do all the set-up:

    make          # build every view into build/, run the pin-access check and signoff
    make test     # run the tests

`make update` copies rebuilt views over the committed ones after a generator has
changed. `make pinaccess` places every row cell in R0 and MX rows and checks with
OpenROAD's pin access that each signal pin has two access points on track. `make`
runs signoff on `signoff/afkeep.toml` (tt and ss) and on `signoff/hardening.toml`,
which adds the fs corner and the hold benches. `make sizing` repeats the sizing runs
of `afkeep_and2dr_1` on its extracted netlist and rewrites `runs/and2dr_sizing.md`.
Only a last line of `SIGNOFF PASS` from `signoff run` means that the library
is signed off. `SIGNOFF OPEN` means that everything that failed is on the list of
open items in `signoff/pending`, which also names every cell, study and fault of the
specification that is not built yet.

## Cells

| Cell | Function | Sites | Layout route | Reason |
|---|---|---|---|---|
| `afkeep_inv_1` | Y = !A | 5 | klayout.db | the PDKMaster route has not been tried yet |
| `afkeep_and2dr_1` | Y = A & B, Y_N = A_N \| B_N | 32 | klayout.db | the PDKMaster route has not been tried yet |
| `afkeep_tap_1` | rings, rails and ties | 3 | klayout.db | the PDKMaster route has not been tried yet |
| `afkeep_fill_1`, `_2`, `_4` | rings, rails and implants | 1, 2, 4 | klayout.db | the PDKMaster route has not been tried yet |

The cells, their sizes and their figures are described in `doc/cells.rst`, the
template in `doc/template.rst`, and the design review in `doc/design_review.rst`.
