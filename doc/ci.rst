Continuous integration
======================

``.ci/run`` checks that the tools it needs are on the path, builds the Python
3.11 virtual environment from ``requirements.txt`` through ``make``, runs
``make test``, prints ``signoff/pending`` and runs ``make``. That rebuilds every
view, runs OpenROAD's pin access on every row cell (``make pinaccess``) and runs
``signoff run`` on ``signoff/afkeep.toml`` and on ``signoff/hardening.toml``. It
fails when the pin access fails or either signoff run ends in SIGNOFF FAIL or
SIGNOFF ERROR. It needs ngspice, KLayout, Magic, Netgen,
OpenROAD and ``signoff`` on the path, the kit under ``PDK_ROOT`` and
OpenROAD-flow-scripts under ``FLOW_HOME``.

``make`` also extracts every cell with ``signoff extract`` and characterises it at
tt, ss and fs (``make lib``) before the signoff runs, whose ``rebuilt`` check compares
the new Liberty files with the committed ones, and places and routes the block tree4
(``make block``), whose result the routed check judges.

The stage times below were measured on two cores (``taskset -c 0,1``) in a fresh
clone of the commit that brought in the characteriser (551b2e7), with an empty HOME,
on 2026-12-23. The run took 979 s and both signoff runs ended in SIGNOFF OPEN.
``.ci/run`` times only its own stages, so the characterisation was timed again by
itself in the same clone, on the same two cores, with ``--jobs 2``: 537 s for the two
cells at three corners, with the same Liberty files byte for byte. The rest of
``make`` (views, extraction, pin access and both signoff runs) then took about
380 s, if the characterisation took as long inside the run. The tests build every cell once, which takes most of their time.

.. list-table::
   :header-rows: 1

   * - Stage
     - Budget (min)
     - Measured (s)
   * - Install
     - 3
     - 8
   * - Tests
     - 2
     - 54
   * - ``make``, of which the characterisation takes 537 s
     - 40
     - 917
   * - Whole run
     - 60
     - 979

The block came in with the next commit (9cc8120), whose CI run in a fresh clone on
the same two cores took 1028 s. ``make block`` took 24 s of it, from the netlist to
the picture, and the flow's steps 9.2 s (``doc/block.rst``). The Via1 cuts that the
LEF gained with it change no layout.

The routing of ``afkeep_and2dr_1`` takes most of the layout stage, and it is run
twice, once in the tests and once in ``make``. OpenROAD's pin access takes about 10 s of the layout stage.

The run of commit 41db6ae (the repair of the Liberty files and of the project's own
checks) in a fresh clone on the same two cores, with an empty HOME and no TERM, took
1505 s, of which the tests took 90 s and ``make`` 1407 s. ``signoff/afkeep.toml``
ended in SIGNOFF OPEN and ``signoff/hardening.toml`` in SIGNOFF PASS. The spec check
of ``signoff/afkeep.toml`` took 525 s of it, because the bench ``arrival`` runs 28
waves at tt and ss (about 170 s for each corner on the development machine). The
tests grew from 54 s to 90 s, mostly because two tests build and extract one cell
each in a temporary folder.


The run of commit 13ea3a1 (the redesigned pulse generator, with its Liberty view and
the benches of ``signoff/pulse_range.limits.toml``) in a fresh clone on the same two
cores, with an empty HOME, took 1979 s. The tests took 133 s, the views, pin access
and the block about 120 s, the characterisation of three cells at tt, ss and fs
811 s (the pulse generator added about 270 s), ``signoff run signoff/afkeep.toml``
597 s, of which the spec check took 595 s, and ``signoff run
signoff/hardening.toml`` 329 s. Both ended in SIGNOFF OPEN; what failed is on the
pending list (the width ratio of the pulse generator at ss, 1.300, and the launch
width ratio at fs, 1.116). The stage times inside ``make`` are taken from the times
at which each stage wrote its last file.

The run of commit 3d9cd4c (the characteriser with one run for each event and a 7 ns
window, and ``afkeep_pg_1`` described but not yet in the library) in a fresh clone on
the same two cores, with an empty HOME, took 1376 s. The tests took 94 s, the views,
pin access and the block about 80 s, the characterisation of the three cells at tt,
ss and fs 420 s (811 s before), ``signoff run signoff/afkeep.toml`` 501 s and
``signoff run signoff/hardening.toml`` 280 s. Both ended in SIGNOFF OPEN, with the
same two figures open as in the run of 13ea3a1. ``afkeep_xor2dr_1`` and
``afkeep_pg_1`` would add four event runs each for every corner, about 175 s per
corner and cell on two cores, estimated from the 87 s that one event of
``afkeep_and2dr_1`` takes on one core.

The run of commit 8c5a7d8 (the one-shot Verilog model of ``afkeep_pulse_1``, the
bench ``pulse_model`` in both configurations and its two faults) in a fresh clone on
the same two cores, with an empty HOME, took 3050 s. The tests took 272 s, the views,
pin access and the block about 250 s, the characterisation at tt, ss and fs 827 s,
``signoff run signoff/afkeep.toml`` 1126 s, of which the spec check took 1114 s and
the faults check 11 s, and ``signoff run signoff/hardening.toml`` 627 s. Both ended
in SIGNOFF OPEN. The same stages took about twice as long as in the run of 3d9cd4c,
although the arrival bench (430 s for each corner) has not changed since then and
the characteriser only by a six-line change in how it passes grouped events. For its first 15 minutes, a four-core ``signoff run`` of the faults
check shared the machine, on other cores.
