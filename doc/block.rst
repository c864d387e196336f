Placed and routed block
=======================

``tree4`` is the first block built from the row cells. It is a two-level
dual-rail AND of four single-rail inputs: ``afkeep_and2dr_1`` cells ``and0``
(a0, a1) and ``and1`` (a2, a3) feed ``and2``, whose rails are the outputs y and
y_n. The true rail of each input is the port itself, and its false rail is made
by an ``afkeep_inv_1`` (``inv0`` to ``inv3``). An ``afkeep_pulse_1``
(``pulse0``) emits one pulse on the output pulse for each rising edge of req, as
wide as the bias vpw sets it. It is not connected to the AND tree. It is in the
block so that the block holds every row cell, which signoff's routed check requires,
and so that VPW is routed from a block port as its own net with no buffer, as
the Afkeep architecture asks of the adder (section The adder block).
``make block`` writes the netlist, copies the ORFS platform, runs the flow and
checks its result, and ``make`` runs it before signoff.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - a0, a1, a2, a3
     - input
     - single-rail inputs
   * - y
     - output
     - a0 & a1 & a2 & a3
   * - y_n
     - output
     - !(a0 & a1 & a2 & a3), the false rail
   * - req
     - input
     - request; each rising edge gives one pulse on pulse
   * - vpw
     - input, bias
     - analog bias of ``pulse0`` (VPW), which sets the pulse width; a net of
       its own from the port to the pin
   * - pulse
     - output
     - Y of ``pulse0``
   * - VDD, VSS
     - supply
     - two Metal4 straps each, as block pins

Netlist
-------

The block is described in Python in ``afkeep/block/netlist.py``, and
``python -m afkeep.block.netlist tree4 --out build/block/tree4.v`` writes its
gate-level Verilog. Each instance is checked against the cell definitions in
``afkeep.cells`` before anything is written. An unknown cell or pin, a cell pin
or block port left unconnected, a net with no driver or two drivers, and a net
that nothing reads are refused with a message naming them. Tap and fill cells
have no logic pins and are refused too, because the flow places them.

A bias pin is a port of the cell's circuit that is neither a logic pin nor a
supply, which today is VPW of ``afkeep_pulse_1``. It must be on a bias port of
the block, and a bias port may reach bias pins only. The port is written as an
input, so vpw is one net from the port to VPW that no cell drives and no logic
pin reads.

Platform
--------

The flow runs on a platform in ``build/block/platform`` that
``python -m afkeep.block.platform`` copies from the kit's ihp-sg13g2 platform
under ``FLOW_HOME``. The kit's technology LEF, KLayout technology and layer
properties, RC settings, extraction rules and fill rules are copied unchanged,
and the copy fails with the kit file's name when one is missing. The cell LEF,
the tt and ss Liberty files, the cell GDS files, the site ``AfkeepSite``, the
track definition, the tap and fill cells and the power grid are the library's.

The cell LEF gives each cell's Via1 cuts as well as its Metal1 and Metal2, in
the pin that owns them or as obstructions. Without them the detailed router
placed an access via 5 nm from a Via1 of pin Y_N of ``and1`` (rule V1.b,
0.22 um), and the routed check failed.

The power grid follows the cell rails with Metal1 stripes 0.44 um wide and
joins them to Metal4 straps 1.2 um wide, one VDD and one VSS strap on every
14.4 um, through Via1 to Via3 stacks on the rails. The straps run over the whole
die height and are the block's supply pins. The kit's core ring on TopMetal1
and TopMetal2 is not used, because it is meant for cores of 100 um and more.

The bias pin VPW
~~~~~~~~~~~~~~~~

In the cell LEF, VPW of ``afkeep_pulse_1`` is ``DIRECTION INPUT`` and
``USE ANALOG`` and carries the ANTENNAGATEAREA of its gate. The layout marks VPW
as a supply, so ``LEF_PINS`` in ``afkeep/build.py`` gives the LEF attributes. The
LEF writer gives ``SHAPE ABUTMENT`` only to a supply pin whose Metal1 runs
across the whole cell, which is a rail that the neighbours share. VPW is a
Metal2 pin inside the cell and has none.

The USE was chosen by running ``make block`` and
``signoff run signoff/afkeep.toml --only lef`` once for each candidate at commit
59cffea, with the USE in ``LEF_PINS`` changed for each run.

.. list-table::
   :header-rows: 1

   * - USE of VPW
     - make block
     - lef check
   * - POWER
     - stops in global routing (5_1_grt) with DRT-0307, net vpw of signal type
       SIGNAL cannot be connected to iterm pulse0/VPW with signal type POWER
     - pass
   * - SIGNAL
     - vpw routed from its port, no detailed routing violation, netlist check
       passes
     - pass
   * - ANALOG
     - as SIGNAL, with the same placement and wiring
     - pass

A net read from the Verilog netlist is a signal net, so OpenROAD refuses a
POWER pin on it. Routing VPW as a special net instead would need a grid or
hand-drawn straps of its own, because the detailed router leaves special nets
alone. SIGNAL and ANALOG are routed alike. ANALOG is used because it states
that VPW carries a level that sets a current, and no logic value. The pin is
also covered by ``make pinaccess`` like any other signal pin, and was reached at
3 points on one Metal2 track in R0 and in MX at commit 59cffea.

Floorplan and placement
-----------------------

The placement and results below come from ``make block`` at commit 700346d on
the development machine, with the 18-site ``afkeep_pulse_1`` of the redesign.
The figures that name commit 59cffea were taken with the earlier 15-site cell.

The die is 34.56 x 38.22 um and the core 28.80 x 27.30 um, five rows of 60
sites. The floorplan places rows on whole row heights from the die origin, so
the core starts one row (5.46 um) above the die edge. Both track grids keep
their offsets from the die origin, so the cells' own tracks are the router's.
The fifth row leaves room for a wider pulse generator. At commit 59cffea global placement found
44.5 % utilisation against its target density of 0.65, where the same netlist
in the four-row floorplan gave 55.6 %.

The pin placer put a0 to a3 and req on Metal3 at the left edge, y, y_n and vpw
on Metal3 at the right edge, and pulse on Metal2 at the top edge.

Every row starts and ends with ``afkeep_tap_1``, placed by ``place_endcaps``.
No taps are placed inside the rows, because each cell ties its own wells
(:doc:`template`). The flow fills the remaining sites with ``afkeep_fill_4``,
``_2`` and ``_1``, largest first.

.. list-table::
   :header-rows: 1

   * - Row
     - y (um)
     - Orientation
     - Cells from left to right, x in um
   * - 0
     - 5.46
     - R0
     - tap, inv0 (8.64), tap
   * - 1
     - 10.92
     - MX
     - tap, and1 (5.76), tap
   * - 2
     - 16.38
     - R0
     - tap, inv3 (4.80), inv1 (7.68), inv2 (10.56), and2 (13.44), tap
   * - 3
     - 21.84
     - MX
     - tap, and0 (5.76), tap
   * - 4
     - 27.30
     - R0
     - tap, pulse0 (13.92), tap

.. list-table::
   :header-rows: 1

   * - Result
     - Value
   * - Die area
     - 1320.88 um2
   * - Core area
     - 786.24 um2
   * - Logic cells
     - 4 ``afkeep_inv_1``, 3 ``afkeep_and2dr_1``, 1 ``afkeep_pulse_1``, 351.19 um2
   * - Taps
     - 10 ``afkeep_tap_1``, 78.62 um2
   * - Fills
     - 10 ``afkeep_fill_1``, 5 ``afkeep_fill_2``, 29 ``afkeep_fill_4``, 356.43 um2
   * - Utilisation
     - 54.7 % (logic cells and taps over the core), 44.7 % for the logic cells alone
   * - Routing
     - 207 um of wire (Metal2 41, Metal3 104, Metal4 60) and 74 vias, no detailed routing violation
   * - Worst slack
     - 0.36 ns against the virtual clock, on the AND tree

Flow
----

The flow is OpenROAD-flow-scripts, started as
``make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/tree4/config.mk`` in
``build/block/flow``, which is also its ``WORK_HOME``. ``SYNTH_NETLIST_FILES``
points at the generated netlist, so nothing is synthesised. tree4 has no clock,
so ``flow/tree4/constraint.sdc`` times the ports against a virtual clock of
2 ns with 0.4 ns input and output delays.

The library has one size of each cell and no buffer, tie or antenna cell, so no
step may change the netlist. Every logic cell is ``dont_use``. Port buffering
(which would put buffers on vpw and pulse), tie repair, antenna repair, the
incremental repair after global routing and timing repair after the clock tree
are switched off, and the pin swaps of timing repair are skipped. The floorplan's timing repair, the resizer's
``repair_design`` and ``clock_tree_synthesis`` still stop when they find no
buffer (RSZ-0022, RSZ-0110), so ``flow/tree4/keep_netlist.tcl`` replaces them
before those steps. It refuses to skip the clock tree when a clock has a source.
The flow's own ``make lvs`` is not used, because signoff does LVS.

``afkeep_pulse_1`` has a Liberty group, so the path from req to pulse is timed
from its leading edge. The port vpw takes the input delay of every input, which is
harmless because VPW starts no timing arc.

The step times below are the flow's own figures from the CI run of the commit
that brought in the block (9cc8120), in a fresh clone on two cores
(``taskset -c 0,1``) on 2026-12-23. The steps took 9.2 s, and ``make block`` took
24 s from the netlist to the picture; the rest is spent starting OpenROAD and the
flow's own scripts around each step.

.. list-table::
   :header-rows: 1

   * - Step
     - Time (s)
   * - Netlist and constraints (1_1, 1_2, 1_synth)
     - 0.46
   * - Floorplan, macro placement, taps, power grid (2_1 to 2_4)
     - 0.84
   * - Global placement, pins, resizer, detailed placement (3_1 to 3_5)
     - 1.14
   * - Clock tree (4_1, skipped)
     - 0.21
   * - Global route (5_1)
     - 1.55
   * - Detailed route (5_2)
     - 1.98
   * - Fill cells and metal fill (5_3, 6_1)
     - 0.40
   * - Final report and extraction (6_report)
     - 0.93
   * - GDS merge (6_1_merge)
     - 1.71

Netlist check
-------------

After the flow, ``python -m afkeep.block.compare`` reads the generated netlist
and ``6_final_cells.v``, which ``flow/tree4/all_cells.tcl`` writes from the final
database with every cell (the flow's ``6_final.v`` leaves out cells without logic
pins). It compares ports, instances, cells and every pin's net, and leaves out
only the library's tap and fill cells. A pin left unconnected in both netlists
counts as equal, and one connected in only one of them is a difference. Whether
every row cell is placed is left to signoff's routed check. At commit 59cffea
the flow added the 10 taps (``PHY_EDGE_ROW_*``) and 46 fills (``FILLER_*``) and
changed nothing else. The 8 instances and 29 connections are as generated, so
vpw reaches VPW and pulse leaves Y with no buffer between.

Antenna repair is switched off after global routing (``SKIP_ANTENNA_REPAIR``)
and after detailed routing (``SKIP_ANTENNA_REPAIR_POST_DRT``), because the
library has no antenna cell and a repair would change the netlist. The flow
still runs ``check_antennas`` after detailed routing, and in ``make block`` at
the commit that switched the second repair off it found 0 net and 0 pin
violations (``5_2_route.log``), and again at commit 59cffea. signoff does not
judge antennas, so this result is reported and not signed off.

Sign-off
--------

The ``[routed]`` section of ``signoff/afkeep.toml`` names
``6_final.odb`` and ``6_final.gds`` in
``build/block/flow/results/ihp-sg13g2/tree4/base``. At commit 59cffea,
``signoff run signoff/afkeep.toml --only routed,lef,drc,lvs,abutment``, with
``lef/afkeep.lef`` replaced by the LEF that ``make views`` built, found every row cell in the block as now drawn,
``afkeep_pulse_1`` included, no violation in the kit's KLayout deck, and 110
devices that match in LVS. The lef, drc, lvs and abutment checks passed. The
routed check does not judge the block's timing, antennas or density.

``python -m afkeep.block.picture`` draws the routed layout into
``build/block/tree4.png`` with KLayout, showing the wells, diffusion, poly and
Metal1 to Metal5. The copy below was written by ``make block`` on 2026-12-23 on
the development machine, at commit 700346d.

.. image:: tree4.png
   :alt: tree4 as routed
