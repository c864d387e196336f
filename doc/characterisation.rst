Characterisation
================

Every cell with logic is characterised by ``afkeep.char`` (``python -m afkeep.char``,
run by ``make``) on the netlist that ``signoff extract`` writes from its built layout,
with the kit's ngspice corner libraries and the PSP OSDI module. It writes
``build/lib/afkeep_tt.lib``, ``afkeep_ss.lib`` and ``afkeep_fs.lib``, and signoff's
``rebuilt`` check holds the committed ``lib/`` files to them within 1 %. The corners
are read from the limits files of ``signoff/afkeep.toml`` and
``signoff/hardening.toml``.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Corners
     - tt (1.2 V, 27 C), ss (1.08 V, 125 C), fs (1.32 V, 125 C)
   * - Delay threshold
     - 50 % of the swing, both edges
   * - Slew thresholds
     - 20 % and 80 %, reported unscaled
   * - Input waveform
     - straight ramp from rail to rail, lasting the slew over 0.6
   * - Input slews (ns)
     - 0.02, 0.06, 0.15, 0.4, 1.0, with points added at bends
   * - Loads (pF)
     - 0.001, 0.004, 0.01, 0.025, 0.06, with points added at bends
   * - Units
     - 1 ns, 1 pF, 1 V, 1 pJ of internal energy, 1 nW of leakage
   * - Simulation
     - 7 ns for each edge (8 ns for the pulse generator), time step at most 2 ps, one
       thread for each ngspice run

Arcs and side states follow from each output's function. For every input in the
function, every legal state of the other inputs under which that input decides the
output is a side state. The rails of a dual-rail pair switch together, so the second
rail of a pair is driven opposite to its first, and a state where both rails of a
pair are high or low is never used.

The arcs are simulated by event and not by output. An event drives the first rail of
a pair, or an unpaired input, up at 1 ns with its partner falling, in one side state,
and turns both back 7 ns later, so each point gives two edges of every output that
the event switches. Every output carries the point's load, as in signoff's ``arcs``
check, and the delay and slew of each output that moves are measured. The arcs from
the driven pin in that side state take their tables from their own outputs, and the
arcs from its partner take the same run with its two edges swapped. The rise of A
with B high in ``afkeep_and2dr_1`` therefore gives A to Y and A_N to Y_N, and the rise
of A with B low in ``afkeep_xor2dr_1`` gives the four arcs from A and A_N into Y and
Y_N.

.. list-table::
   :header-rows: 1

   * - Cell
     - Arcs
     - Events at each corner
   * - ``afkeep_inv_1``
     - 1
     - 1
   * - ``afkeep_and2dr_1``
     - 4
     - 2
   * - ``afkeep_xor2dr_1``
     - 16
     - 4
   * - ``afkeep_pg_1``
     - 20
     - 4

One ngspice process sweeps the whole grid of one event in its own control loop. The
runs are spread over ``--jobs`` workers (two in CI), each in a run folder of its own
under ``build/char``. At every grid point a table takes the side state with the
longest delay, and its slew and energy with it.

Where a delay lies more than 5 % or 2 ps off the line through its two neighbours, in
either direction of the grid, the midpoints on both sides are added to that index,
at most two to each index of an arc. Only the new points are simulated, in one more
run of each event over the points that its arcs added. In the
tt Liberty of the present cells the slew index of ``afkeep_inv_1`` gained 0.04 and
0.105 ns, and that of the arcs of ``afkeep_and2dr_1`` 0.275 and 0.7 ns.

The internal energy of an edge is the energy drawn from VDD over its 7 ns, less the
settled leakage over the same time and less the CV2 of every output load that rises
in that edge. The edge's energy is divided evenly among the arcs of the related pin
that it switches. A in ``afkeep_xor2dr_1`` gives half of its rise with B low to A to
Y and half to A to Y_N, while A in ``afkeep_and2dr_1`` has only its arc into Y, which
keeps the whole edge. The arcs of the partner rail divide the swapped edges among
themselves in the same way.
The capacitance of an input is the charge that its source gives over a ramp of 60 ps
with a 1 fF load, over the swing, for each edge, as the largest over the arcs that
move it. The second rail of a pair is measured in the same runs. Leakage is the
power that all sources give at the operating point of each legal input state, and
``cell_leakage_power`` is the mean of the states. Tap and fill cells carry their area
only.

The window of 7 ns is set by the keeper-limited fall of Y after A in
``afkeep_and2dr_1`` and not by the length of the edges. The longest delay plus slew
in the libraries is 1.73 ns (the fall of Y_N after A_N at ss, 1 ns and 0.06 pF), so
5 ns would hold every edge and the nanosecond of leakage after it. The fall of Y
after A, however, keeps slowing with the time since A rose, because the supply
current of the cell has not settled to its leakage even after 20 ns. At ss, 0.06 ns
and 0.01 pF its slew is 155.2 ps after 5 ns, 156.4 ps after 7 ns, 156.9 ps after
8 ns and 160.0 ps after 20 ns. Against the libraries made with 8 ns, a 5 ns window
moved 75 of its slews at the three corners by more than 0.5 % and 0.5 ps, by up to
1.09 % (1.71 ps at ss). With 7 ns the largest change of a delay is 0.08 % (0.65 ps),
of a slew 0.30 % (0.48 ps) and of an energy or a capacitance 0.16 %. Leakage comes
from operating points and does not change. The pulse generator keeps 8 ns, because
7 ns saved its runs no time.

The figures come from ``python -m afkeep.char --corners tt,ss,fs --jobs 2`` with the
characteriser of commit 220f8ef and ``EVENT_WINDOW`` in ``afkeep/char/sim.py`` set to
5, 7 and 8 ns, and from event decks of that commit for the rise of A with B high at
a single point and windows of 4 to 20 ns.

A dual-rail cell also carries the spacer, every input low, as a leakage state
(``when : "!A&!A_N&!B&!B_N"`` for ``afkeep_and2dr_1``), because a wave pipeline
spends most of its time there. The spacer is outside the legal codes, so it is
left out of ``cell_leakage_power``, and signoff's ``arcs`` check does not
re-simulate it. The test ``test_spacer_leakage_against_an_operating_point``
therefore builds and extracts the cell in a temporary folder, finds its operating
point with every input at 0 V in a deck of its own, and holds the tt figure of
``lib/afkeep_tt.lib`` to it within a factor of 1.35.

.. list-table::
   :header-rows: 1

   * - Corner
     - Spacer in the Liberty (nW)
     - Separate operating point (nW)
     - Legal codes (nW)
   * - tt
     - 0.486
     - 0.486
     - 0.552 to 0.630
   * - ss
     - 1.346
     - 1.346
     - 2.507 to 3.410
   * - fs
     - 12.66
     - 12.66
     - 24.02 to 28.08

The figures come from the Liberty files of ``make update`` at commit 8313995 and
from the same operating-point deck run at each corner on that commit's extracted
netlist. The test runs at tt only.

Each output carries a ``max_capacitance`` equal to the largest load that it was
characterised at, 0.06 pF for every output today, so that a larger load is a
violation in static timing and not an extrapolation. Every table has the index
counts of its template. The writer gives one ``lu_table_template`` and one
``power_lut_template`` for each grid in use, named by kind, shape, slews in ps and
loads in fF (for example ``delay_7x7_s20_40_60_105_150_400_1000_l1_2p5_4_7_10_25_60``),
and arcs on the same grid share them, because ABC stops on a table whose index
counts differ from its template. ``tests/test_liberty_tools.py`` has ABC's own
reader (``yosys-abc -c "read_lib FILE"``) read each committed Liberty file, and runs
Yosys ``read_liberty -lib`` and ``abc -liberty`` on a small netlist of an inverter
and an AND with each file beside the kit's typical library, where ABC maps at every
corner. With an Afkeep file alone, ABC's mapper refuses a library of only two cell
classes, so that case is a listed miss in ``signoff/pending`` until the library has
more static cells. The test sets TERM for Yosys, because with TERM unset or
``dumb`` and its output piped, as in CI, Yosys and its ABC process were seen to wait
on each other without end.

``afkeep_and2dr_1`` has four arcs, A and B to Y and A_N and B_N to Y_N, all positive
unate, each with one side state. Driven by levels, the cell is a static gate, and
three of its falling edges show what its lockouts do. When A falls with B held high,
the lockout of X stays cut, so X is pulled up only by its keeper once X_N has fallen,
and Y falls 381 ps after A at 4 fF and a 60 ps slew at tt. Y_N falls 414 ps after
A_N and 420 ps after B_N for the same reason, because the side state of each of those
arcs holds B high or raises it. When B falls, the lockout of X opens and Y falls in
146 ps. These delays are those of ``lib/afkeep_tt.lib`` from ``make update`` on
commit 220f8ef. In a wave pipeline every input falls in the spacer and the cell never
meets the slow cases, but a static path through the cell must allow for them.

A falling Y is released by the rise of A_N or B_N, which discharges X_N and lets the
keeper pull X up, and a falling Y_N by the rise of A and B. The Liberty times these
edges from the arc's own pin, with the partner rail switching at the same moment.
Where the partner rail rises later, the output falls later by that lateness, and
static timing does not see it. This happens behind an inverter that makes a false
rail, as in tree4, or behind an inverter after the keeper-driven fall of another
cell. A path with an inverter on each rail between two ``afkeep_and2dr_1`` stages
falls far later than the sum of its arcs.

The pulse generator
-------------------

``afkeep_pulse_1`` has one positive-unate arc from A to Y. Its function ``Y = A`` is
the level that Y settles to while A is shorter than the pulse, and comments in the
Liberty group say how each table was taken. The arc is characterised on the grid,
thresholds and input ramp of the other cells, in two runs over the grid:

* With VPW at 0 V, so that the feedback node never ends the pulse, and A falling
  1.5 ns after the end of its rise. ``cell_rise`` and ``rise_transition`` are the
  leading edge of the pulse, and ``cell_fall`` and ``fall_transition`` the fall of Y
  after A falls.
* With VPW at VDD and A held for 8 ns, taking only the
  charges of the supply and of A. The internal energy and the capacitance of A
  come from this run, so ``rise_power`` is the energy of the whole pulse and
  ``fall_power`` that of the reset after A falls.

A is held for 1.5 ns only, because even with VPW at 0 V the feedback node of the
present cell shares its charge with the drain of the bias device when Y rises and
then leaks down. At fs the pulse would then end on its own within an 8 ns window, and
the measurement of the fall would find no edge. Leakage is taken at the operating points of A low and A high with VPW at VDD.

VPW is an input pin with a capacitance and no arc, and a comment in its pin group
gives its meaning (analog bias of the pulse width, 0.6 V to VDD, not a logic input).
Its capacitance is the charge that its source gives over a 100 ps ramp from 0 V to
VDD and back, over the swing, and is taken with A low. With A held high after a
pulse, the channel of MNW is formed and VPW is loaded more heavily. A
carries ``min_pulse_width_high``, the narrowest high time of A that the cell is
specified for (``MIN_A_WIDTH`` in ``afkeep/cells/pulse.py``, 0.23 ns at every
corner). signoff does not simulate it, and the pulse generator's bench of the
minimum width of A stands for it. The cell is ``dont_use``, so that synthesis and
buffering never take it for a buffer.

The Verilog model has the ports Y, A and VPW and carries the delays of the tt
Liberty at 0.15 ns and 0.01 pF in its ``specify`` block, as the other timed cells do.
It gives one pulse on Y for each rise of A. Y rises after the rise delay and falls
213.5 ps later while A stays high, or after the fall delay where A falls first. The
width is that of Y at VPW = VDD at tt in the widths over VPW (Cells, section Pulse
generator), and VPW is not read. An internal net follows A up after the rise delay
and the width and down at once, and so ends the pulse. In Icarus that end passes the
``specify`` block with no delay, because no change of A starts it.

signoff's logic check judges Y only once it has settled, when the pulse has already
ended, so it can judge neither the Liberty function nor the model of a one-shot. Its
arcs check holds A high until Y has settled and then finds no fall of Y to time.
These items are pending with that reason. The bench ``pulse_model``
(``afkeep.studies.pulsemodel``) stands in for them at every corner of both
configurations. It drives the same waves of A, high for 1.2, 0.3 and 1.2 ns, into
the model in Icarus and into the extracted cell in ngspice with VPW at VDD. It then
compares the level of Y before each rise, 1.0 ns after each long rise and at the
end, and the count of pulses in each wave. It also re-simulates ``cell_fall`` and
``fall_transition`` at 0.15 ns and 10 fF with VPW at 0 V, as they were taken, against
the table.

.. list-table:: ``afkeep_pulse_1`` at 0.06 ns and 4 fF
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - fs
   * - Rise delay, A to Y (ps)
     - 99.1
     - 146.2
     - 87.4
   * - Fall delay, A to Y (ps)
     - 84.4
     - 120.9
     - 75.9
   * - Capacitance of A (fF)
     - 5.26
     - 5.09
     - 5.19
   * - Capacitance of VPW, A low (fF)
     - 5.02
     - 4.98
     - 4.87
   * - ``cell_leakage_power`` (nW)
     - 0.418
     - 1.71
     - 14.6

The figures are read from the committed ``lib/afkeep_tt.lib``, ``lib/afkeep_ss.lib``
and ``lib/afkeep_fs.lib``, which ``make update`` wrote on commit ef53566 for the
layout of commit 13ea3a1.

signoff's ``arcs`` check re-simulates the leading edge, the energy, the capacitance
of A and the leakage with VPW at VDD, and cannot time the fall of Y after A (above).
The test ``test_pulse_rise_against_a_separate_simulation`` also builds and
extracts the cell in a temporary folder, as the spacer test does, and simulates
its leading edge in a deck of its own at tt, with VPW at VDD, A rising over 33 ps
(the table's 0.02 ns slew) and 4 fF on Y. The 50 % delay must lie within 5 % of
``cell_rise`` at that point of ``lib/afkeep_tt.lib``. On commit 4403778 it was
104.21 ps against 104.28 ps in the table. The fall at the same point is 121.16 ps,
16 % away, so a swapped edge or a factor of 2 fails the test. Because the deck
holds VPW at VDD, the test also shows at that point that the leading edge taken
with VPW at 0 V is that of the working cell.

What only a bench measures
--------------------------

The Liberty times each cell as a static gate between legal codes. The transitions
of a wave pipeline that no arc describes are measured by the project's benches in
``signoff/afkeep.toml`` and ``signoff/hardening.toml``. Tap and fill cells have no
timing.

.. list-table::
   :header-rows: 1

   * - Cell
     - Timed by the Liberty
     - Measured only by a bench
   * - ``afkeep_inv_1``
     - A to Y, rise and fall
     - none, the cell is static
   * - ``afkeep_and2dr_1``
     - A and B to Y, A_N and B_N to Y_N, rise and fall, between legal codes
     - * a late B in the code (0,1) delaying Y_N (``arrival``)
       * a late gating input arriving from the spacer, in every code (``arrival``)
       * the self-reset and the pulse width along a chain (``chain8``, ``chain8_mixed``)
       * a change of code from wave to wave (``seq2``)
       * a partner rail that rises after the arc's pin, delaying the falling output
   * - ``afkeep_pulse_1``
     - A to Y, the leading edge of the pulse and the fall of Y after A falls
     - * one pulse on each rise of A, its width over VPW and no pulse on the fall of A
         (``pulse``)
       * the launch of an eight-stage chain (``pulse_launch``)
       * the minimum width of A, which the Liberty gives as ``min_pulse_width_high``
       * the Verilog model's one pulse for each rise of A against the cell, and the
         fall of Y after A against its table (``pulse_model``)

X_N discharges through A_N over the foot that B gates, so in the code (0,1) Y_N
waits for B as well as for A_N. Under the legal codes B rises only as B_N falls,
which can only turn Y_N off, so B moves Y_N only in the negative sense. An arc for
the late B, in which Y_N rises after B, is positive and fails signoff's ``liberty``
check, so the Liberty has none and OpenSTA finds no path from B to Y_N.

The bench ``arrival`` (``benches/arrival.sp``) starts every wave from the spacer,
with every rail low and the cell reset, and raises the two rails of a code either
together or with A or B late by 30, 60 and 100 ps. That gives seven waves for each
of the four codes, one every 2 ns. Each rail comes from a shaped source of its own
like that of ``chain8``, every source carries an A and a B input as a ``chain8``
stage does, and the cell drives the load of a ``chain8`` stage. The post
script ``afkeep.studies.arrival`` takes the delay from the 50 % crossing of the later
input at the cell's pin to the 50 % crossing of the output that fires (Y in the code
(1,1), Y_N otherwise). The spread of an output is its longest delay less its shortest
over the waves in which it fires. The specification gives no limit for these delays,
so their rows print them without judging. A wave fires only while its input pulses
overlap, so the lateness that a cell tolerates shrinks with the pulse width, and the
pulses are narrowest at ff. The bench runs at tt and ss only. Its stimulus at ff,
1.32 V, -40 C (``signoff sim`` of the bench in a configuration with that corner, on
commit 54ac618) still fired Y_N with A late by 100 ps at its source in the code
(0,1), 105.6 ps after the later input; no lateness beyond 100 ps was run there.
Those sources are shaped from 300 ps pulses and are wider than the pulses of
afkeep_pulse_1 at VPW = VDD. With each rail launched by afkeep_pulse_1 at VPW = VDD
through one afkeep_and2dr_1, A late by 100 ps in the code (0,1) at ff, 1.32 V, -40 C
fired neither output, so at ff the inputs of a cell must arrive closer together than
that. In the run of that launch (``signoff sim`` of a deck with the loads of
``arrival``, in a configuration with the ff corner, on commit 8f743aa) the input
pulses of the code (0,1) were 166 to 175 ps wide at the cell's pins at VDD/2. Y_N
rose to 1.23 V with A late by 80 ps and only to 0.28 V with A late by 100 ps, while
Y stayed within 6 mV of VSS. The row ``arrival_quiet`` holds the output that must
stay low to at most 10 % of VDD.

.. list-table:: Arrival bench of ``afkeep_and2dr_1`` (``runs/arrival.md``)
   :header-rows: 1

   * - Figure
     - tt, 1.2 V, 27 C
     - ss, 1.08 V, 125 C
   * - Delay of Y, shortest to longest (ps)
     - 147.5 to 168.5
     - 238.2 to 269.6
   * - Spread of Y (ps)
     - 21.0
     - 31.4
   * - Delay of Y_N, shortest to longest (ps)
     - 64.3 to 175.9
     - 167.1 to 279.2
   * - Spread of Y_N (ps)
     - 111.6
     - 112.1
   * - Highest level of the quiet output (share of VDD)
     - 0.0046
     - 0.0045

The figures come from ``signoff sim signoff/afkeep.toml arrival --corner tt`` and
``--corner ss`` on commit 4198520, and ``runs/arrival.md`` gives the delay of every
wave. In the codes (0,0) and (1,0) B cuts the path through A_N, so Y_N fires on B_N
alone, and a late A_N or A only shortens the delay counted from it. Those waves give
the shortest delays of Y_N and most of its spread. In the code (0,1) a late B delays
Y_N by its whole lateness, and Y_N follows B by 162.2 to 166.1 ps at tt and 265.7 to
270.8 ps at ss. In the codes (0,1) and (1,1) the delay from the later input is longest
when both rails rise together. The lateness at the pins differs from that set at the
sources by up to 7.1 ps at tt and 11.7 ps at ss, because the cell loads its inputs
differently in each code.

Checks
------

signoff's ``liberty`` and ``arcs`` checks passed for every cell at tt and ss in
``signoff run signoff/afkeep.toml --only liberty,arcs,rebuilt`` and at tt, ss and fs
in ``signoff/hardening.toml``, on the Liberty files committed with the
characteriser. The ``arcs`` check simulates one grid point and the bends of each
table again and found every delay and slew within 5 % or 2 ps, and the capacitances,
leakage states and energies within a factor of 1.35.

With the Liberty files of ``make lib`` on commit 4403778 in ``lib/``, every
``liberty`` item of ``afkeep_pulse_1`` passed at tt and ss in ``signoff run
signoff/afkeep.toml --only liberty,arcs`` (pins, area, tables, senses, missing arcs
and the specify delays), and the ``arcs`` check noted the bench that stands in for
the cell. ``signoff/hardening.toml`` does not list the pulse generator, so its
``liberty`` check failed at tt, ss and fs on a cell of the Liberty files that it
leaves unchecked. Yosys ``read_liberty -lib`` and OpenSTA 3.1.0, reading each file
with a netlist of one ``afkeep_pulse_1`` for ``report_checks``, gave no warning, and
OpenSTA lists the width check on A that ``min_pulse_width_high`` sets.

``make handcheck`` (``python -m afkeep.char.hand``) works out the delay of
``afkeep_inv_1`` for a 20 ps input into 60 fF from DC operating points of the
extracted netlist and writes ``runs/inverter_hand.md``. The output's capacitance
is the load plus the extracted wire capacitance on Y, and the current is that of
the driving device at six output voltages between the rail and half the swing.
The hand figure leaves out the drain junctions and the input ramp, so it is
expected below the table. At commit 8313995 it came to 167.6 ps against 185.5 ps
rising and 133.5 ps against 150.3 ps falling (0.904 and 0.888). The two edges are
20 % apart, so a swapped rise and fall or a factor of 2 would show. The figure is
a record and not a test, because signoff's ``arcs`` check already re-simulates
every table.

Second opinion
--------------

``afkeep_inv_1`` is characterised a second time at tt by CharLib 1.0.0, an open
characteriser that drives ngspice through PySpice 1.5, and the two Liberty files are
compared point by point. lctime was the first choice, but PyPI serves no release of
it to the project's machines. CharLib uses the same extracted netlist, corner
libraries, OSDI module, thresholds, straight ramp and 5 by 5 grid. It takes a slew as
the whole ramp, so it is given S / 0.6 for a slew S and the table carries S, and its
time step is set to 0.5 ps. CharLib needs numpy older than 2, so it has a virtual
environment of its own (``make charlib``), and ``afkeep.studies.charlib_run`` reads the
ngspice measurements that PySpice 1.5 does not pass on.

``python -m afkeep.char.compare OURS THEIRS --cell afkeep_inv_1`` evaluates the second
file on the first one's grid, bilinear between grid points, and stops at any point
outside the second grid. For d = (theirs - ours) / ours it prints the median of \|d\|
and of d and the largest d. The median of \|d\| leads, because a swapped rise and
fall cancel in a signed median of both edges.

.. list-table::
   :header-rows: 1

   * - Tables
     - Points
     - Median of \|d\|
     - Largest d
   * - Delay (cell_rise, cell_fall)
     - 98
     - 0.03 %
     - -4.22 % at 0.105 ns and 0.0025 pF
   * - Slew (rise_transition, fall_transition)
     - 98
     - 0.10 %
     - +5.34 % at 0.04 ns and 0.0025 pF

The figures come from ``lib/afkeep_tt.lib`` as committed with the characteriser and
CharLib's ``build/charlib/afkeep_inv_1_tt.lib``, both made on 2026-12-23 on the
eight-core development machine. The largest differences lie at the points that
``afkeep.char`` added at bends, where CharLib's table is read between its grid
points, so they measure how far its coarser grid is off a straight line there.
Before the time step of ``afkeep.char`` was held to 2 ps the median difference of slew
was 1.1 %, and the fastest fall transition was 15 % above CharLib's.

Beside the kit's cells
----------------------

``make comparison`` characterises ``sg13g2_inv_1``, ``sg13g2_and2_1`` and
``sg13g2_xor2_1`` on their ``signoff extract`` netlists with the same characteriser,
grid and corners, and ``afkeep.studies.kitcompare`` writes the tables below from both
libraries, one for each Afkeep cell of the library. The tables were written on
2026-12-24 on the eight-core development machine, from the ``lib/`` files of commit
ef53566 (one characterisation run for each event). ``sg13g2_xor2_1`` waits for
``afkeep_xor2dr_1`` and ``afkeep_pg_1``, whose layouts do not route yet.

.. include:: kit_comparison.rst

``afkeep_inv_1`` has the kit inverter's device sizes and is 2.4 times its area,
because the template's guard rings and taller row cost area. Its delays are 2 to
4 % longer and its input 15 % heavier. ``afkeep_and2dr_1``
carries both rails, its lockouts, keepers and reset, so it is 9.2 times the area of
``sg13g2_and2_1`` and takes 7.7 times its internal energy per edge. Its rise delay at
4 fF is 1.8 times the kit cell's, and its fall delays are those of the keeper-driven
edges described above.
