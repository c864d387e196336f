Continuous integration
======================

``.ci/run`` checks that the tools it needs are on the path, builds the Python
3.11 virtual environment from ``requirements.txt`` through ``make``, runs
``make test``, prints ``signoff/pending`` and runs ``make``. That rebuilds every
view, runs OpenROAD's pin access on every row cell (``make pinaccess``) and runs
``signoff run signoff/afkeep.toml``. It fails when the pin access fails or signoff
ends in SIGNOFF FAIL or SIGNOFF ERROR. It needs ngspice, KLayout, Magic, Netgen,
OpenROAD and ``signoff`` on the path, the kit under ``PDK_ROOT`` and
OpenROAD-flow-scripts under ``FLOW_HOME``.

The stage times below were measured on two cores (``taskset -c 0,1``) in a fresh
clone with an empty HOME, in the run recorded in ``runs/and2dr_benches.md``. The
tests build every cell once, which takes most of their time. The signoff stage
spends most of its time in the benches (``chain8``, ``chain8_mixed``, ``seq2`` and
``kit_and2``), which took 152 s of it.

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
     - 41
   * - Layouts, views and pin access
     - 3
     - about 45
   * - signoff, library configuration
     - 14
     - about 150
   * - Whole run
     - 60
     - 242

The routing of ``afkeep_and2dr_1`` takes most of the layout stage, and it is run
twice, once in the tests and once in ``make``. It follows a fixed net order with
which every net routes at the first attempt, so its time does not depend on
retries. OpenROAD's pin access takes about 6 s of the layout stage.
