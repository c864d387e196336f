Design review
=============

The findings below come from the design review of the architecture, its second
reading, three later cases of a second review of the plan (R1 to R3), and the
review of the plan after the first cells were measured (P1 to P3 and C1 to C5), and
the review of the pulse range, rail functions and Liberty (V1 to V5), and the review
of the change that gave the pulse generator its Liberty, its analog VPW pin and its
new sizes (W1 to W8). Each is
kept with the test or run that covers it. Where that test does not exist yet, the
row says so, and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Ref
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - L1
     - Held inputs fight the precharge, so outputs at ss miss the 10 % band of
       signoff's logic check and the XOR rail-swap fault can never fail it.
     - serious
     - Lockout PMOS in every precharge path, so held inputs give a static
       differential gate.
     - signoff logic check of ``afkeep_and2dr_1`` at tt and ss, with held
       legal inputs, in ``signoff/afkeep.toml``. The XOR rail-swap fault does not
       exist yet (the XOR is not built).
   * - L2
     - Idle cells float after precharge and emit spurious pulses after about
       1.2 us at fs and 125 C.
     - serious
     - Weak restorer PMOS behind the lockout holds both dynamic nodes while
       the inputs are idle.
     - ``hold`` in ``signoff/hardening.toml`` holds the outputs within 10 %
       of VDD for 20 us after one wave of each code, at ss and fs (row
       ``hold_standby``). The 100 us rows and the adder's idle case are
       pending.
   * - L3
     - The dropped-keeper fault, planted at tt and ss only, cannot fail.
     - serious
     - The fault removes the keeper of X, is declared in the hardening
       configuration with fs among its corners, and the evaluation hold runs
       every input code.
     - ``signoff/hardening.toml`` runs at tt, ss and fs, and its ``hold``
       bench holds every input code for 20 us (row ``hold_evaluation``), X
       alone by its keeper in the code A = 0, B = 1. The dropped-keeper fault
       is not planted yet and the hold runs 20 us, not the 100 us of the
       retention table, so both stand in ``signoff/pending``.
   * - L4
     - A low pulse-width bias locks the pipeline or widens pulses past the
       wave spacing.
     - serious
     - The pulse generator gates A with its own delayed inverse, and VPW is
       specified from 0.6 V to VDD.
     - ``pulse`` in ``signoff/afkeep.toml`` at tt and ss holds the width at
       VPW = VDD and 0.6 V within 150 to 550 ps, one pulse while A is held
       5 ns and none after it falls, and ``pulse_launch`` the width after
       eight stages launched at both ends of the range. The width ratio over
       the range and a pulse never longer than A are not yet met (V1, V2).
   * - L5
     - Damaged copies can pass the hardening deck when a neighbouring tap
       closes the ring again or only a drain's Activ is moved.
     - minor
     - Delete a piece of the middle strip, run rule H2 on each cell alone, and
       move the drain with its contacts and Metal1.
     - Not yet built: the deck and its two faults are pending.
   * - B1
     - The critical-charge search does not fit in CI at three corners.
     - serious
     - Rows run at ss and 125 C only, each node's bisection runs in one ngspice
       process, and the second bench runs on one node per cell.
     - Not yet built: pending.
   * - B2
     - The adder configuration names too few corners and too many vectors.
     - serious
     - Corners tt, ss and ff_cold, 16 waves plus the idle case in CI, larger
       sets in ``make vectors``.
     - Not yet built: pending.
   * - B3
     - A C dV / I retention bench gives a finite time where the transient never
       trips.
     - serious
     - Both benches are compared on the keeperless copy, and on the real cell
       the second bench compares keeper on-current with pulldown off-current.
     - Not yet built: pending.
   * - B4
     - The delay-spread study has no arrival orders for four-input cells.
     - minor
     - All 256 pairs of consecutive codes, with each input leading by 20 ps.
     - Not yet built: pending.
   * - O1
     - The launch width window was too narrow at ss.
     - serious
     - The lockout removes the upper bound; the lower bound is a bench row of
       the pulse generator at a launch input.
     - ``pulse_launch_high`` and ``pulse_launch_low`` in ``signoff/afkeep.toml``
       hold the output of an ``afkeep_and2dr_1`` fired by the narrowest and the
       widest pulse above 90 % of VDD at tt and ss, and ``pulse_width_low``
       bounds the widest pulse at 550 ps. The launch cell is not built yet, so
       the figures are taken at an ``afkeep_and2dr_1`` input.
   * - O2
     - Sizing for held inputs broke the stage condition.
     - serious
     - The lockout, as for L1, so that no sizing serves both.
     - ``chain8`` and ``chain8_mixed`` at tt and ss in ``signoff/afkeep.toml``
       and at tt, ss and fs in ``signoff/hardening.toml``.
   * - O3
     - A change of D while REQ is high fires both rails of the launch cell.
     - serious
     - D is held from its setup before the rising edge of REQ to its hold
       after the falling edge, as in an AND clock gate.
     - Not yet built: the launch cell, its hold arc and its bench are pending.
   * - O4
     - Three corners of the adder do not fit its budget.
     - serious
     - The 16-wave CI set.
     - Not yet built: pending.
   * - O5
     - Tie cells had no role, edge-bar Metal1 leaves no room for a via on the
       first and last track, and the flow would buffer VPW.
     - minor
     - Carry in with P = 0 from a tie-held launch cell, pins on inner tracks
       only, and port buffering off with VPW as a special net.
     - Pins use inner tracks only. Until the change recorded in
       ``runs/issue11.md`` the pin checker judged Metal1 alone and passed
       pins that a router could not reach (see P1). Every signal pin now has
       two inner-track landings by ``afkeep.views.pins`` (``make test``) and
       two on-track access points by OpenROAD in R0 and MX
       (``make pinaccess``). The adder and its flow are pending.
   * - S1, R1
     - D of the launch cell changes while REQ is high.
     - serious
     - As O3.
     - As O3, not yet built.
   * - S2, R2
     - No critical charge is measured on a dynamic node that has fired.
     - serious
     - A third strike state just after the node's own rail fired, both
       polarities, upset judged at the next stage.
     - Not yet built: the critical-charge rows are pending.
   * - S3, R3
     - The sampling latch's storage nodes get no critical charge.
     - serious
     - The latch joins the hardening configuration, struck while holding 0
       and 1, and its nodes are a pair for rule H1.
     - Not yet built: the latch and its rows are pending.
   * - P1
     - ``B_N`` of ``afkeep_and2dr_1`` had one off-track access point because its
       own Metal2 was written as OBS, and ``A_N`` sat in a Metal2 pocket
       shorter than the minimum area allows. The pin checker passed both.
     - serious
     - A pin net's own Metal2 is part of its PORT, every landing keeps its
       Metal2 pad clear and a run of 0.72 um along its track, and each pin needs
       two on-track access points in R0 and MX.
     - ``tests/test_lef.py``, ``tests/test_pins.py`` and ``make pinaccess``
       (in CI), with the figures in ``runs/issue11.md``. Only 4 of the 32
       tracks cross ``afkeep_and2dr_1`` free of Metal2 over its whole height,
       which stays open in ``signoff/pending``.
   * - P2, C3
     - The power grid's via pads on the rails came 0.115 um from a cell Metal2
       strap, and a strap 0.43 um from the edge still fails rule M2.e beside
       the grid's wide pads.
     - serious
     - No cell Metal2 within 0.46 um of the top and bottom edges.
     - ``test_no_cell_metal2_in_the_edge_bands`` in ``tests/test_build.py`` on
       every cell, and signoff's routed check of ``tree4``, whose grid drops
       Via1 to Via3 stacks on the cell rails under its Metal4 straps. The
       kit's TopMetal grid is not used on a block this small
       (``doc/block.rst``), so the band has not yet met the kit's own via
       stacks in a routed block.
   * - P3
     - The template declared its site but not its tracks, and ``make test``
       on a fresh clone stopped at a missing pytest.
     - minor
     - ``lef/afkeep_tracks.tcl`` is written from the template, and ``make`` and
       ``make test`` build the virtual environment when it is missing.
     - The ``rebuilt`` check of ``lef/afkeep_tracks.tcl`` in
       ``signoff/afkeep.toml``, and ``.ci/run`` on a clean clone.
   * - C4
     - With antenna figures in the LEF, the flow would repair antennas with the
       kit's diode cell on the kit's site and break the block's rows or LVS.
     - serious
     - Antenna repair is switched off with the other netlist-changing steps,
       after global routing (``SKIP_ANTENNA_REPAIR``) and after detailed
       routing (``SKIP_ANTENNA_REPAIR_POST_DRT``), and the block's
       ``check_antennas`` result is reported only.
     - LVS of ``tree4`` in signoff's routed check, and
       ``afkeep.block.compare``, which finds the routed netlist equal to the
       generated one apart from tap and fill cells (``doc/block.rst``).
   * - C1
     - An output inverter skewed towards a fast rising output lengthens its
       falling edge, and with the lockout that edge is in the pulse, so pulses
       grow along a chain.
     - serious
     - The output inverter is symmetric or leans to its NMOS (it leans to its
       NMOS in ``afkeep_and2dr_1``), and the latency target stays a goal while
       the chain rows bind.
     - ``chain8`` prints the four terms of the stage condition (equation 3.14
       in Section 3.4 of the dissertation *Asynchronous Wave Pipelines for
       Energy Efficient Gigahertz VLSI*) at stage 4, and the
       row ``chain8_stage_margin`` holds their margin at or above 0 ps at tt
       and ss in ``signoff/afkeep.toml`` and at fs in
       ``signoff/hardening.toml``. ``chain8_mixed`` carries the same rows on
       the false rail in both. The bench ``stage_hand`` checks the pulldown
       term against a hand value.
   * - C2
     - No bench changed a gate's code from one wave to the next, so an inner
       node left low by one wave never met the next.
     - serious
     - ``seq2`` drives one cell through all 16 two-wave sequences from
       independent sources.
     - ``seq2`` at tt and ss in ``signoff/afkeep.toml`` and at fs in
       ``signoff/hardening.toml`` (row ``seq2_quiet``).
   * - C5
     - Gating the lockout of X_N by A_N and B_N leaves no legal code in which
       X_N stands with its lockout cut and its pulldown off, and loads rail A
       more than A_N.
     - moderate
     - Each lockout device is gated by the rail of the device next to VSS on
       its path, and a dummy gate evens the two rails of a pair.
     - ``afkeep_and2dr_1`` has the lockout of X on B and of X_N on B and
       B_N. The ``hold`` bench holds every code, so X stands on its keeper in
       (0, 1) and X_N in (1, 1). ``and2_figures`` measures the capacitance of
       every input, and ``doc/cells.rst`` gives B and B_N side by side.
   * - V1
     - The pulse width changed by only 1.15 times at tt and 1.09 times at ss
       from VPW = VDD to 0.6 V, because a narrow device in series with the bias
       device limited the pulldown of F.
     - serious
     - The bias device sits next to F and sets the current over the range, the
       series device is widened, and the width at VDD falls to 213.5 ps at tt.
       The ratio reached 1.470 at tt and 1.302 at ss on the layout of commit
       13ea3a1 (``runs/pulse_widths.md``).
       1.4 at ss would need about 1.62 at tt, which the ``pulse_launch`` width
       rows do not allow with the present circuit (``runs/pulse_sizing.md``).
     - ``pulse_range`` in ``signoff/pulse_range.limits.toml`` (ratio at least
       1.4, width never falling as VPW falls) at tt and ss. The miss at ss
       stands in ``signoff/pending``.
   * - V2
     - Y could outlast A, because the fall of A reached Y later than its rise
       did.
     - serious
     - MPA and MNY are widened so that the fall of A reaches Y sooner than its
       rise.
     - ``pulse_excess`` in ``signoff/pulse_range.limits.toml`` at tt and ss,
       over A from the minimum width to 5 ns, waves 1.0 and 0.7 ns apart and
       VPW of 0 V, 0.6 V and VDD. Y was at least 11.2 ps shorter than A at tt,
       ss, fs and ff (``runs/pulse_widths.md``).
   * - V3
     - Some width of A always gives a partial pulse, so no runt-free minimum
       exists.
     - serious
     - The minimum width of A (230 ps) is the narrowest A that fires an
       ``afkeep_and2dr_1`` fully at ss (190 ps) with 20 % added, given as
       ``min_pulse_width_high`` of A in the Liberty, a constraint on the driver.
     - ``pulse_min`` in ``signoff/pulse_range.limits.toml``: one full pulse
       that fires the gate at the minimum at tt and ss, the peak of Y at 30 %
       below it, and the search for the narrowest A, printed.
   * - V4
     - Writing the physical rail function of ``afkeep_and2dr_1`` into the
       Liberty gives B a negative-unate arc into Y_N under the legal codes,
       which fails signoff's liberty check, and still no arc for a late B in
       the code (0, 1).
     - moderate
     - The Liberty and Verilog keep the dual-rail functions. The late
       arrival of a gating input from the spacer is measured by a bench, and
       ``doc/characterisation.rst`` lists, for every cell, what the Liberty
       times and what only a bench measures.
     - The bench ``arrival`` in ``signoff/afkeep.toml`` at tt and ss, with
       the spread of each output in ``doc/characterisation.rst``. The
       data-dependent delay study is pending.
   * - V5
     - signoff takes its leakage states from the legal codes, so the spacer
       (every input low), where a wave pipeline idles, is neither in the
       Liberty nor re-simulated.
     - moderate
     - The Liberty of every dual-rail cell carries the spacer as a leakage
       state, compared once with a separate operating-point simulation of the
       extracted cell within a factor of 1.35.
     - ``test_spacer_leakage_against_an_operating_point`` in
       ``tests/test_char.py`` at tt, with the figures in
       ``doc/characterisation.rst``.
   * - W1
     - The pulse generator's node F is held low only by a small keeper while A
       stays high, so a strike can lift it and send an unrequested wave, and a
       strike on Y can cut a launch pulse short. The strike states and upset
       rule of the self-resetting cells do not fit a single-rail cell.
     - serious
     - Strike states for the pulse generator (A low, A high during the pulse,
       A high after it) on F, the node between its bias and foot devices, N and
       Y, with an upset counted at a launch cell that fires without a rise of A
       or misses a pulse. To be built with the critical-charge bench.
     - Not yet built: ``library:review:pulse_strikes`` in ``signoff/pending``.
   * - W2
     - With A held high for long, F stands low against the leakage of its
       reset PMOS, which is worst at fast-PMOS corners and 150 C, none of which
       runs in CI. The longest A of the benches is 5 ns.
     - moderate
     - An evaluation hold of the pulse generator with A high for 100 us at fs
       and ss, 125 C, and a keeper-to-leakage current ratio at every corner.
     - Not yet built: ``library:review:pulse_hold`` in ``signoff/pending``.
   * - W3
     - The leading edge in the Liberty is taken at VPW = 0 V, and at large
       loads the narrowest pulse may end before Y reaches its full swing, while
       ``max_capacitance`` allows the largest characterised load.
     - serious
     - The independent simulation of the leading edge runs at VPW = VDD and
       is held to the table, taken at VPW = 0 V, within 5 % at one point. A
       ``max_capacitance`` on Y set by the load at which the narrowest pulse
       still fires a launch cell is not built yet.
     - ``test_pulse_rise_against_a_separate_simulation`` in
       ``tests/test_char.py`` at one point, and
       ``library:review:pulse_max_capacitance`` in ``signoff/pending``.
   * - W4
     - The function Y = A is not the settled state of the cell with A held
       high and VPW in range, so signoff's logic check would fail it.
     - moderate
     - The Verilog model, once Y = A, gives one pulse per rise of A. The logic
       items and fall arcs that signoff cannot judge for a one-shot are pending
       with their reasons, and the bench ``pulse_model`` compares the model and
       the fall table with the extracted cell.
     - The rows ``pulse_model_mismatches`` and ``pulse_model_fall_arc`` at every
       corner of both configurations, and the faults ``pulse_model_follows_a``
       and ``pulse_fall_table``.
   * - W5
     - The fs Liberty, the reason for listing the pulse generator in the
       hardening configuration, the place of the new limits file and the cost
       of the new benches were left open.
     - moderate
     - The fs Liberty holds every cell and is rebuilt in CI, as it was before
       the change. The pulse generator is in ``signoff/hardening.toml`` because
       F is a dynamic node with a keeper, and its Liberty is in the files that
       configuration reads. The new limits file is included by
       ``signoff/afkeep.toml`` and needs no run of its own, and the search for
       the narrowest A is a fixed count of 61 steps.
     - The CI times in ``doc/ci.rst``.
   * - W6
     - Recovery of F between pulses is not constrained, and
       ``min_pulse_width_high`` is checked by OpenSTA only on a pin that a
       clock reaches.
     - moderate
     - A minimum low time of A measured at ss and fs and written as
       ``min_pulse_width_low``, a bench of two rises separated by it, and req
       declared a clock in the block constraints. Not built yet.
     - ``library:review:pulse_recovery`` in ``signoff/pending``.
   * - W7
     - VPW is a routed gate net of minimum width, so coupling from F and from
       neighbouring wires moves it during the pulse whose width it sets, and
       its gate has no antenna protection with antenna repair off.
     - moderate
     - A width bench with VPW driven through a series resistance and an
       aggressor beside it on the extracted block, and a local decoupling
       device on VPW if that bench shows a shift. Not built yet. The block's
       ``check_antennas`` result is reported in ``doc/block.rst``.
     - ``library:review:vpw_coupling`` in ``signoff/pending``.
   * - W8
     - Slower edges than 3 ns, VPW above VDD and VPW arriving after VDD are
       not bounded or documented.
     - minor
     - A ``max_transition`` on A, a row at VPW = VDD + 0.12 V at ss and the
       power-up order in ``doc/cells.rst``. Not built yet.
     - ``library:review:pulse_edges_bias`` in ``signoff/pending``.

