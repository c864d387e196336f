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

X discharges through A over B. X_N discharges through A_N over B, sharing the B
device with X, or through B_N over an always-on device. B or B_N is therefore the
device next to VSS on every path, and each lockout device is gated by that rail: X
has one lockout device on B, and X_N two in series on B and B_N. In the code
A = 0, B = 1 the node X stands with its lockout cut and its pulldown off, held by its
keeper alone, and X_N does the same in the code (1, 1).

.. list-table::
   :header-rows: 1

   * - Devices
     - Gate
     - Role
     - Width (um)
   * - MNA
     - A
     - pulldown of X, above the shared foot
     - 1.10
   * - MNAN
     - A_N
     - pulldown of X_N, above the shared foot
     - 1.10
   * - MNB
     - B
     - foot shared by both B paths
     - 1.20 (two fingers)
   * - MNBN
     - B_N
     - pulldown of X_N for B = 0
     - 0.90
   * - MNPAD
     - VDD
     - always-on device that pads the B_N path to two devices
     - 1.10
   * - MPLB
     - B
     - lockout of X
     - 1.00
   * - MPPRE
     - R
     - precharge of X, below the lockout
     - 1.74
   * - MPRES1, MPRES2
     - VSS
     - restorer of X behind the lockout, two devices in series
     - 0.15 each
   * - MPKEEP
     - X_N
     - keeper of X
     - 0.15
   * - MPLBY1, MPLBN1 and MPLBY2, MPLBN2
     - B, B_N
     - two lockout stacks of X_N
     - 0.95, 1.45 each
   * - MPPREN1, MPPREN2
     - R
     - precharge of X_N, one below each lockout stack
     - 1.74 each
   * - MPRESN1, MPRESN2
     - VSS
     - restorer of X_N behind the first stack, two devices in series
     - 0.15 each
   * - MPKEEPN
     - X
     - keeper of X_N
     - 0.15
   * - MNI, MPI and MNIN, MPIN
     - X, X_N
     - output inverters, leaning to the NMOS
     - 2.20 (two fingers), 1.20
   * - MNR1, MNR2, MPR1, MPR2
     - Y, Y_N
     - reset NOR
     - 0.15, 0.15, 0.60, 0.60

B drives 2.9 um of lockout PMOS (MPLB and both MPLBY) and B_N the same width
(both MPLBN), so the two rails of the pair load their driver nearly alike. B also
drives the 1.2 um foot and B_N the 0.9 um MNBN, and ``and2_figures`` gives 6.75 fF
on B against 6.24 fF on B_N at tt. A and A_N each drive one NMOS only.

Two input capacitances are given for the cell, and they measure different things.
``and2_figures`` takes the charge of a full rail-to-rail ramp over VDD with every
other rail low, which is the spacer that a wave starts from. The Liberty takes the
charge of a 60 ps ramp into a 1 fF load in the side state of the pin's arc, where
the other pair is high (A high for B, B high for A), and gives the mean of the
rising and falling figures as ``capacitance``. The Liberty figures are the larger
on every pin, most of all on A and A_N.

.. list-table::
   :header-rows: 1

   * - Pin
     - ``and2_figures``, spacer (fF)
     - Liberty, side state of the arc (fF)
   * - A
     - 1.32
     - 2.30
   * - A_N
     - 1.39
     - 2.35
   * - B
     - 6.75
     - 7.65
   * - B_N
     - 6.24
     - 6.31

Both columns are at tt, the first from the run of ``runs/issue12_branch.md`` and the
second from ``lib/afkeep_tt.lib``. Static timing uses the Liberty figure, and the
library's target for the input load (``signoff/pending``) is held against the
``and2_figures`` one.

The sizes were chosen by sizing runs on netlists extracted from the layout, with the
widths of each set written into its transistors. ``runs/and2dr_sizing.md``
(``make sizing``) repeats them on the final layout. Against the set ``described``:

* an inverter PMOS of 1.3 um (``rise_13``) shortens the latency of chain8 to
  155.4 ps at tt and 255.6 ps at ss, but the width ratio of ``chain8_mixed`` falls to
  0.887 at fs;
* at 1.1 um (``rise_11``) ``chain8_mixed`` takes 303.5 ps at ss, and at 0.95 um
  (``rise_095``), which gives 9.7 to 18.8 ps of margin, it takes 324.1 ps;
* an inverter NMOS of 2.0 um (``fall_20``) and a reset NOR of 0.3 um NMOS
  (``reset_03``) lower the width ratio of ``chain8_mixed`` at fs to 0.895 and 0.883;
* pulldowns of 0.9 um (``pulldown_09``, ``foot_09``) take ``chain8_mixed`` past
  300 ps at ss (320.2 and 307.8 ps);
* lighter lockouts (``lockout_light``) would lighten B and B_N, but the true rail of
  chain8 narrows to 0.899 at ss and ``chain8_mixed`` to 0.881 at fs;
* with the B branch of the earlier layout (``branch_foot_11``: MNBN and the foot at
  1.1 um) the width ratio of ``chain8_mixed`` is 0.893 at tt and 0.852 at fs, and
  with MNBN at 1.0 um (``branch_10``) or the foot alone at 1.1 um (``foot_11``) it is
  0.881 and 0.899 at fs.

The crossed-rail chain alternates between the codes (0, 1), which fires X_N through
A_N over the shared foot, and (1, 0), which fires it through B_N over MNPAD. X_N
carries more diffusion than X, so the first path was about 18 ps slower than the
second at tt. The pulses then settled 10 % below the width that the tied chain
carries. A narrower MNBN slows the B_N path towards the A_N path, and a wider foot
speeds the A_N path. MNBN at 0.9 um and the foot at 1.2 um meet every row at tt, ss
and fs. A narrower MNBN (``branch_08``) or a wider foot (``foot_13``) lets the true
rail of chain8 narrow past its limit at ss (0.701 and 0.877), because the false wave
then ends later and leaves the reset less time before the next true wave.

The restorer is two minimum devices in series because a single one pulled a
partly discharged node back up as soon as a short input pulse fell, in the sizing
runs of the earlier cell.

The P row holds, from the left, the two lockout stacks of X_N folded about a shared
VDD contact, the lockout stack of X, and the PMOS of the inverters and the reset
NOR, with 1.1 um between the groups for wires. The N row holds the pulldowns as one
diffusion chain, whose two M regions are joined on Metal1 across the VSS contact of
the shared foot, then the inverters and the NOR. Neighbouring gates on one net in a
chain, such as the two MPLBY devices, share one gate contact.

The wiring between devices is found by the maze router in
``afkeep/layout/router.py`` on Metal1 and Metal2. Where a net finds no free path,
it is routed over the nets in its way at a price, and those nets are routed again,
up to 60 times. A piece of metal below the minimum area, such as a gate contact that
a via lands on, keeps room to grow, and a gate contact that has no such room is left
on Metal1. ``afkeep_and2dr_1`` routes at the first attempt in about 40 s.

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
At stage 4 it also prints the four terms of the stage condition, equation 3.14 in
Section 3.4 of the dissertation *Asynchronous Wave Pipelines for Energy Efficient Gigahertz VLSI*
(pulldown and pullup of X, rise and fall of the output inverter), and their margin
must not be negative.

The rows hold over eight stages. The false rail is slower per stage than the true
rail, so the gap from a false wave to the true wave after it closes along a path. In
longer chains at ss, a true wave 1.0 ns after a false one narrows at every stage until
it is lost, so deeper paths need the waves further apart.

``benches/chain8_mixed.sp`` crosses the rails between stages, so that every stage
after the first sees a false wave with the codes (A, B) = (1, 0) and (0, 1) in turn,
and holds the rows of chain8 on the false rail. ``benches/seq2.sp`` drives one cell
from two independent shaped sources through all 16 two-wave sequences of input
codes, and the rail that must stay quiet in each wave may rise to at most 10 % of
VDD. ``benches/kit_and2.sp`` drives the kit's ``sg13g2_and2_1`` from the shaped pulse
of chain8 into the load of a chain8 stage, and a goal holds the latency per stage
of ``afkeep_and2dr_1`` to no more than that cell's mean delay.

``benches/and2_figures.sp`` measures the input capacitance of every pin (the charge
of a full ramp over VDD, with every other rail low), the energy of one wave and the
leakage in every held code, beside ``sg13g2_and2_1`` under the same load. A pin
whose ramp fires the cell on its own (B_N, through the always-on pad) has the charge
of that switching in its figure. An AC analysis of B checks the capacitance figure.
``stage_hand`` works the pulldown term of the stage condition out from the capacitance on
X and its discharge current, and two goals hold it within 0.65 to 1.25 of the term
that chain8 prints. ``benches/hold.sp`` holds every code as levels, and every code's
wave followed by idle inputs, for 20 us, in ``signoff/hardening.toml`` at tt, ss and
fs.

Pulse generator
---------------

``afkeep_pulse_1`` (ports A, VPW, Y) emits one pulse on Y for each rising edge of
A. Y is the NAND of A and a feedback node F, inverted. F is reset high through MPR
while A is low. Once Y is high, F falls through the bias device MNW (gate VPW) and
MND (gate Y), and the keeper MNK with MNKA then holds it low until A falls. A held
high therefore gives exactly one pulse, a pulse never outlasts A, and the fall of A
gives none. With VPW below the threshold of MNW, F never falls and Y follows A.
MNW sits next to F, so that at VPW = 0 V it keeps F from sharing its charge with
the node between the two pulldown devices.

.. list-table::
   :header-rows: 1

   * - Devices
     - Gate
     - Role
     - Width (um)
   * - MNA, MNF, MPA, MPF
     - A, F
     - NAND of A and F
     - 0.8, 1.1, 1.4, 0.38
   * - MNY, MPY
     - N
     - output inverter
     - 1.5, 2.4 (two fingers each)
   * - MPR
     - A
     - reset of F while A is low
     - 1.5
   * - MNW, MND
     - VPW, Y
     - pulldown of F, starved by the bias
     - 5.5 (five fingers), 2.0 (two fingers)
   * - MNK, MNKA
     - N, A
     - keeper of F while A is high
     - 0.15 each

The fall of A reaches Y through MPA and MNY sooner than its rise does through MNA,
MNF and MPY, so Y ends before A wherever A ends the pulse. The sizes and the runs
that chose them are in ``runs/pulse_sizing.md``.

The cell is 18 sites (47.2 um2). VPW is a bias and enters on a Metal2 strip on
inner track 8, away from the rails. The Liberty function is Y = A, the level of Y
while A is shorter than the pulse, with VPW as an input of no logic and A's
``min_pulse_width_high`` at the minimum width below. The Verilog model gives one
pulse for each rise of A: Y rises after the Liberty's rise delay and falls 213.5 ps
later, the width at VPW = VDD at tt below, or after the fall delay where A falls
first. signoff's logic check cannot judge a one-shot, and the bench ``pulse_model``
compares the model with the extracted cell in its place (Characterisation, section
The pulse generator). The rows and their limits, 150 to 550 ps, are in
``signoff/pulse.limits.toml``, with the launch of eight ``afkeep_and2dr_1`` stages
from two generators (``benches/pulse_launch.sp``).

The width of Y at VDD/2, with Y driving A and B of an ``afkeep_and2dr_1``, is given
below against VPW, for the layout of commit 13ea3a1. The figures are from
``runs/pulse_widths.md``, section "Width over VPW after the VPW arm".

.. list-table::
   :header-rows: 1

   * - VPW (V)
     - tt, 1.2 V, 27 C (ps)
     - ss, 1.08 V, 125 C (ps)
     - fs, 1.32 V, 125 C (ps)
     - ff, 1.32 V, -40 C (ps)
   * - 0.6
     - 313.8
     - 451.2
     - 236.2
     - 216.3
   * - 0.7
     - 253.8
     - 387.8
     - 208.4
     - 169.5
   * - 0.8
     - 231.5
     - 363.6
     - 194.9
     - 151.3
   * - 0.9
     - 221.5
     - 353.0
     - 187.9
     - 142.7
   * - 1.0
     - 216.7
     - 348.2
     - 184.0
     - 138.2
   * - 1.08
     -
     - 346.5
     -
     -
   * - 1.1
     - 214.4
     -
     - 181.9
     - 135.8
   * - 1.2
     - 213.5
     -
     - 180.8
     - 134.6
   * - 1.32
     -
     -
     - 180.4
     - 134.0
   * - Ratio, 0.6 V over VDD
     - 1.470
     - 1.302
     - 1.309
     - 1.614

The width rises at every step as VPW falls, most of it below 0.8 V, where MNW runs
near its threshold. The ratio misses the specification's 1.4 at ss. At ff the width
at VDD, 134.0 ps, is below the 150 ps of ``pulse_width_high``, a row that runs at tt
and ss only. At 125 C the
threshold of MNW drops, so VPW = 0.6 V starves F about as much as at tt while
every other delay grows, and 1.4 at ss would need about 1.62 at tt. The
``pulse_launch`` width rows allow at most about 1.5 at tt, because the first
``afkeep_and2dr_1`` follows a wide pulse through its lockout and falls short of the
chain's own width after a narrow one. ``runs/pulse_sizing.md`` lists the sets tried.

The minimum width of A is 230 ps (``MIN_A_WIDTH`` in ``afkeep/cells/pulse.py``).
Because Y follows the width of a short A, some A always gives a partial pulse, so
the minimum is the narrowest A that drives the output of ``afkeep_and2dr_1`` to
0.9 VDD at ss, 190 ps with VPW at VDD and A ramps of 25 ps, with 20 % added and
rounded up to 5 ps. At 230 ps the gate fires at every corner. At 161 ps Y peaks
at 0.93 VDD at ss and the gate's output at 0.06 VDD. Over A from the minimum to
5 ns, at 1.0 and 0.7 ns spacing and VPW of 0 V, 0.6 V and VDD, Y was at least
11.2 ps shorter than A at tt, ss, fs and ff. A is 3.85 um of gate. Where A is low
for only 200 ps, its driver must let MPR reset F in that time. At ss one pair of
``afkeep_inv_1`` does so for two generators but not for three.

Propagate and generate gate
---------------------------

``afkeep_pg_1`` (ports A, A_N, B, B_N, G, G_N, P, P_N) is the initial gate of the
adder. It holds two self-resetting dual-rail pairs that share only their input pins,
each with its own reset NOR. The G pair (G = A & B, G_N = A_N | B_N) has the
topology of ``afkeep_and2dr_1``. The P pair (P = A & B_N | A_N & B,
P_N = A & B | A_N & B_N) is the XOR of Figure 23 in Section 3.4 of the dissertation
*Asynchronous Wave Pipelines for Energy Efficient Gigahertz VLSI*. Its feet, gated
by B and B_N, are shared by both of its nodes. Above the B foot, A_N leads to PX and
A to PX_N, and above the B_N foot, A leads to PX and A_N to PX_N. Every pulldown
path of either pair has two devices. Both P nodes lock out on B over B_N, the two
rails of the devices next to VSS, in two stacks per node, each with its own
precharge device.

.. list-table::
   :header-rows: 1

   * - Devices
     - Gate
     - Role
     - Width (um)
   * - MNGA, MNGAN, MNGB, MNGBN, MNGPAD
     - A, A_N, B, B_N, VDD
     - pulldowns of GX and GX_N, as in ``afkeep_and2dr_1``
     - 1.10, 1.10, 1.20 (two fingers), 0.90, 1.10
   * - MPGLB, MPGPRE
     - B, GR
     - lockout and precharge of GX
     - 1.00, 1.74
   * - MPGLBY1, MPGLBN1, MPGPREN1 and MPGLBY2, MPGLBN2, MPGPREN2
     - B, B_N, GR
     - two lockout stacks and precharge devices of GX_N
     - 0.95, 1.45, 1.74 each
   * - MNGI, MPGI and MNGIN, MPGIN
     - GX, GX_N
     - output inverters of G and G_N, leaning to the NMOS
     - 2.20 (two fingers), 0.90
   * - MNPB, MNPBN
     - B, B_N
     - feet of the P pair, shared by PX and PX_N
     - 1.20 (two fingers) each
   * - MNPANB, MNPAB, MNPABN, MNPANBN
     - A_N, A, A, A_N
     - upper devices to PX, PX_N, PX and PX_N
     - 1.10 each
   * - MPPLB1, MPPLBN1, MPPPRE1 and MPPLB2, MPPLBN2, MPPPRE2
     - B, B_N, PR
     - two lockout stacks and precharge devices of PX
     - 1.25, 1.15, 1.74 each
   * - MPPLBY1, MPPLBNY1, MPPPREN1 and MPPLBY2, MPPLBNY2, MPPPREN2
     - B, B_N, PR
     - two lockout stacks and precharge devices of PX_N
     - 1.25, 1.15, 1.74 each
   * - MNPI, MPPI and MNPIN, MPPIN
     - PX, PX_N
     - output inverters of P and P_N, leaning to the NMOS
     - 3.00 (three fingers), 1.80 (two fingers)
   * - restorers, keepers, reset NORs
     - VSS, partner node, outputs
     - as in ``afkeep_and2dr_1``, one set per pair
     - 0.15 each, NOR PMOS 0.60

The restorer of each node is two 0.15 um devices in series behind its first lockout
stack. The P pair's output inverter is the larger because P and P_N each drive a B
pin, which gates both pairs' lockouts. The P lockout devices on B are 0.1 um wider
than those on B_N, so that B and B_N load their driver alike. B_N fires G_N on its
own through the always-on pad, and the charge of that wave is part of its figure.

.. list-table::
   :header-rows: 1

   * - Pin
     - tt (fF)
     - ss (fF)
   * - A
     - 3.68
     - 3.63
   * - A_N
     - 3.68
     - 3.63
   * - B
     - 15.2
     - 14.3
   * - B_N
     - 15.5
     - 14.6

These loads are the larger of the rising and falling charge of a 100 ps ramp over
VDD with every other input low, on the schematic netlist (no parasitics), from the
runs of ``runs/pg_sizing.md``. B is more than five times the 2.85 fF of the kit's
``sg13g2_and2_1``, because it gates four lockout stacks of each pair.

``benches/chain8_pg.sp`` runs eight stages of the cell, the G rails of each stage
driving A of the next (crossed at stages 1, 3, 5 and 7) and the P rails driving B, so
that both rails of both pairs fire and the four codes occur after stage 1. Its rows
are in ``signoff/pg.limits.toml`` with the limits of chain8. On the schematic
netlist every row is met at tt, ss and fs.

.. list-table::
   :header-rows: 1

   * - Figure, schematic
     - tt
     - ss
     - fs
   * - Latency per stage, G / G_N / P / P_N (ps)
     - 169.8 / 168.7 / 168.8 / 168.6
     - 273.5 / 271.9 / 271.9 / 271.8
     - 150.9 / 149.9 / 150.0 / 149.9
   * - Width ratio, G / G_N / P / P_N
     - 1.001 / 1.000 / 0.999 / 1.012
     - 1.003 / 0.996 / 0.995 / 1.011
     - 0.990 / 0.995 / 0.997 / 1.006
   * - Both-rails fraction, G pair / P pair
     - 0.0036 / 0.0134
     - 0.0033 / 0.0119
     - 0.0041 / 0.0115
   * - Quiet fraction
     - 0.0131
     - 0.0104
     - 0.0109
   * - Stage margin, G pair / P pair (ps)
     - 6.13 / 10.37
     - 8.97 / 23.62
     - 5.35 / 19.76

The figures come from the run ``final`` of ``runs/pg_sizing.md``. The cell has no
layout yet, so it is not in the library, and no figure has been measured on an
extracted netlist. The klayout.db generator in ``afkeep/cells/pg.py`` draws the two
pairs as two halves of 85 sites (40.80 x 5.46 um, 222.8 um2), the P pair on the left
in 49 sites and the G pair on the right in the 32 sites of ``afkeep_and2dr_1`` plus a
channel of 4 sites, and joins the inputs across the halves on Metal2. The cell
router found no complete wiring of the P half at 41, 44 or 49 sites, nor of the
whole cell in one row of devices per type at 66, 72, 78 and 88 sites, so
``signoff/pending`` must keep ``library:cell:afkeep_pg_1`` open. ``runs/pg_sizing.md`` lists what was tried.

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

The table compares ``afkeep_and2dr_1`` before and after the smallest lockout, on
the extracted netlists. The earlier cell's figures come from ``runs/and2dr_benches.md``
(CI run at commit 0a55754), ``runs/and2_figures.md`` and ``runs/fs_and_holds.md``
(both at commit 4ae5bc5), and the present cell's from ``runs/issue12_branch.md``.
``runs/issue12.md`` holds the figures of the first smallest-lockout layout, with the
B branch at 1.1 um.

.. list-table::
   :header-rows: 1

   * - Figure
     - Earlier cell
     - Present cell
     - ``sg13g2_and2_1``
   * - Area (um2)
     - 83.9
     - 83.9
     - 9.07
   * - Latency per stage, chain8, true rail, tt / ss (ps)
     - 166.9 / 273.3
     - 161.9 / 265.6
     - 164.9 at ss (mean delay)
   * - Latency per stage, chain8_mixed, tt / ss (ps)
     - 169.2 / 274.1
     - 178.4 / 292.4
     -
   * - Stage margin, tt / ss (ps)
     - 13.0 / 25.2
     - 0.46 / 5.25
     -
   * - Input capacitance A / A_N / B / B_N at tt, spacer (fF)
     - 5.77 / 10.00 / 6.17 / 5.38
     - 1.32 / 1.39 / 6.75 / 6.24
     - 1.89 / 2.05 (A / B)
   * - Energy per wave at tt (fJ)
     - 75.3
     - 66.5
     - 32.4 (one rise and one fall)
   * - Leakage, inputs idle, at tt (nA)
     - 0.55
     - 0.40
     - 0.096

In the earlier cell A_N fired the cell on its own, and in the present one B_N does,
so those two figures hold the charge of a wave. ``runs/issue3.md`` and
``runs/issue11.md`` record the earlier figures of the first cells.
