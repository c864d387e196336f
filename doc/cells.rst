Cells
=====

Every cell has VDD and VSS on its rails. Each circuit description in
``afkeep/cells/`` lists the devices, their total widths and their nets, and the
schematic netlist ``cells/NAME.spice`` is written from it. All devices are
``sg13_lv_nmos`` and ``sg13_lv_pmos`` at L = 0.13 um. A device wider than one
finger of the template is repeated as equal fingers, never given ``m=``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
     - Function
     - Size (um)
   * - ``afkeep_inv_1``
     - A, Y
     - Y = !A, static
     - 2.40 x 5.46
   * - ``afkeep_and2dr_1``
     - A, A_N, B, B_N, Y, Y_N
     - Y = A & B, Y_N = A_N | B_N, self-resetting
     - 15.36 x 5.46
   * - ``afkeep_tap_1``
     - none
     - ties the wells and the substrate
     - 1.44 x 5.46
   * - ``afkeep_fill_1``, ``_2``, ``_4``
     - none
     - keep the rings and implants continuous
     - 0.48, 0.96, 1.92 x 5.46

Dual-rail AND2
--------------

Each rail has a dynamic node, X for Y and X_N for Y_N, that its output inverter
drives. Both nodes precharge when the shared reset node R falls, which happens
when either output rises. A node's precharge runs through a lockout, so that it can
never start while an input that the node's pulldown needs is still high. With inputs
held as levels the cell is therefore a static differential gate, and with pulses it
fires once per wave and resets itself.

.. list-table::
   :header-rows: 1

   * - Devices
     - Gate
     - Role
     - Width (um)
   * - MNB, MNA
     - B, A
     - pulldown of X, in series
     - 1.00 each
   * - MNBN, MNA
     - B_N, A
     - pulldown of X_N for A = 1, sharing MNA
     - 1.00
   * - MNAN, MNDUM
     - A_N, VDD
     - pulldown of X_N for A = 0, padded to two devices by the always-on MNDUM
     - 1.00, 0.80
   * - MPLA1, MPLB1 and MPLA2, MPLB2
     - A, B
     - two lockout stacks from VDD
     - 1.74 each
   * - MPPRE1, MPPRE2
     - R
     - precharge of X, one at the foot of each lockout stack
     - 1.74 each
   * - MPRES1, MPRES2
     - VSS
     - restorer of X behind the first lockout stack, two devices in series
     - 0.15 each
   * - MPKEEP
     - X_N
     - keeper of X
     - 0.15
   * - MNI, MPI
     - X
     - output inverter, skewed to fall fast
     - 2.20 (two fingers), 1.74
   * - MNR1, MNR2, MPR1, MPR2
     - Y, Y_N
     - reset NOR
     - 0.15, 0.15, 0.60, 0.60

The X_N side repeats the precharge, restorer and keeper devices with A_N and B_N.
The pulldown of X_N puts the A_N device above the always-on device, so that the
always-on device does not load X_N with the node between them.

The sizes meet the stage condition of the dissertation (equation 3.14) with margin:
a pulse wider than the reset loop shrinks at every stage until it reaches the loop
width. In the sizing runs on the schematic, a single restorer of the minimum width
pulled X back up as soon as a short input pulse fell, so the restorer is two
minimum devices in series, and widening the lockout devices bought more margin per
picosecond of latency than any other device, so they are two PMOS fingers wide.
Those sizing runs were made on scratch decks that are not kept.

The layout keeps the devices of X on the left and those of X_N on the right, with
the output inverters and the reset NOR between them. Gates are contacted on the
side of their row that faces the NWell edge, and GatPoly never crosses the guard
strips, so every input that drives both an NMOS and a PMOS device is joined on
Metal1. The wiring between devices is found by the maze router in
``afkeep/layout/router.py`` on Metal1 and Metal2, in a fixed net order with which
every net routes at the first attempt.

Wiring and pins
---------------

A cell's Metal2 takes tracks that the block's router would otherwise use, so the
cell router makes Metal2 the dearer layer. A step on Metal2 costs twice a step on
Metal1, and twice again where it would block a vertical track that no Metal2 of the
cell blocks yet, so the Metal2 that remains gathers on few tracks. No cell Metal2
comes within 0.46 um of the top or bottom edge, where the power grid's via pads
need the wide-metal spacing of rule M2.e.

Every signal pin takes Via1 landings on at least two inner vertical tracks. At each
landing the Via1's Metal1 pad lies inside the pin, its Metal2 pad keeps the Metal2
spacing from other nets, and a Metal2 wire of the minimum-area length (0.72 um)
can run along the track through it. The router reserves that run when it places the
landing, and ``afkeep.views.pins`` judges the LEF by the same rule. In the LEF a
pin is all the Metal1 and Metal2 that the layout joins to it through Via1, so a pin
net's own Metal2 is part of its PORT and never OBS. Pin and OBS shapes are written
as maximal rectangles. Inputs carry ``ANTENNAGATEAREA`` and outputs
``ANTENNADIFFAREA``, measured from the built layout.

OpenROAD's pin access (``make pinaccess``) places every row cell in an R0 and an MX
row between tap cells and requires at least two access points on vertical tracks
for each signal pin in both. The landings, the access points and the tracks that
cross ``afkeep_and2dr_1`` free of Metal2 are recorded in ``runs/issue11.md``. In
that run 4 of its 32 tracks were free over the whole cell height and 18 over the
pin band, because its long nets (R, X, X_N and M) still need horizontal Metal2.

The chain8 bench
----------------

``benches/chain8.sp`` drives eight stages of ``afkeep_and2dr_1``, each stage
driving A and B of the next and 5 fF on each rail, with a true wave and a false
wave in turn, one every 1.0 ns. Three stages of the same cell shape the ideal
source pulse into the cell's own pulse before stage 1, since a source pulse much
wider than the reset loop shrinks over the first stages and one much narrower does
not fire at ss. The rows hold the pulse width after stage 8 within 10 % of the width
after stage 1 on each rail, no stage with both rails high together, and a latency
per stage below 300 ps, a target of the library's own for waves 1.0 ns apart.
At stage 4 it also prints the four terms of equation 3.14 of the dissertation
(pulldown and pullup of X, rise and fall of the output inverter), and their margin
must not be negative.

``benches/chain8_mixed.sp`` crosses the rails between stages, so that every stage
after the first sees a false wave with the codes (A, B) = (1, 0) and (0, 1) in turn,
and holds the rows of chain8 on the false rail. ``benches/seq2.sp`` drives one cell
from two independent shaped sources through all 16 two-wave sequences of input
codes, and the rail that must stay quiet in each wave may rise to at most 10 % of
VDD. ``benches/kit_and2.sp`` drives the kit's ``sg13g2_and2_1`` from the shaped pulse
of chain8 into the load of a chain8 stage, and a goal holds the latency per stage
of ``afkeep_and2dr_1`` to no more than that cell's mean delay. The figures are in
``runs/and2dr_benches.md``.

Cells still to be built
-----------------------

The rules below come from the design review and bind the cells and benches that
are not built yet. Each stands in ``signoff/pending`` until it is met.

* ``afkeep_launch_1`` holds D from its setup time before REQ rises until its hold
  time after REQ falls, as the clock-gating check of an AND clock gate. Its Liberty
  hold arc is on the falling edge of REQ, and its bench moves D just after the hold
  time at the widest REQ and must see exactly one rail per wave.
* The critical charge of a node is the least over three strike states: idle, just
  after the complement fired, and just after the node's own rail fired, with both
  polarities where the node has both diffusions. An upset is judged at the next
  stage, so a lost or shortened pulse counts.
* ``afkeep_sample_1`` joins the hardening configuration. Both storage nodes are
  struck while it holds 0 and while it holds 1, and the two nodes are a pair for
  the separation rule.

Template height
---------------

The template keeps 13 tracks. At 12 tracks the device zones lose 0.42 um between
them while the guard strips, implant spacings and gate contact rows keep theirs, so
either the PMOS finger falls from 1.74 um to 1.32 um or the NMOS finger from
1.10 um to 0.68 um. The lockout devices of ``afkeep_and2dr_1`` would then need
three fingers instead of two, and its precharge and inverter PMOS two instead of
one. This was worked out from the template numbers and was not laid out.

Figures
-------

``runs/issue3.md`` records the chain8 figures after extraction at tt and ss, the
areas beside ``sg13g2_inv_1`` and ``sg13g2_and2_1``, and the run that made them.
``runs/issue11.md`` records chain8 again after the cells were re-routed.
