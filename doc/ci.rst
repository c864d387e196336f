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

The stage times below were measured on two cores (``taskset -c 0,1``) in a fresh
clone of the commit that brought in the smallest lockout of ``afkeep_and2dr_1``,
with an empty HOME, on 2026-12-23. The run took 631 s and both signoff runs ended in
SIGNOFF OPEN. The tests build every cell once, which takes most of their time. Each
signoff stage spends most of its time in the benches, and the hardening
configuration runs chain8, chain8_mixed, seq2 and hold at three corners.

.. list-table::
   :header-rows: 1

   * - Stage
     - Budget (min)
     - Measured (s)
   * - Install
     - 3
     - 11
   * - Tests
     - 2
     - 56
   * - Layouts, views and pin access
     - 3
     - about 80
   * - signoff, library configuration
     - 14
     - about 265
   * - signoff, hardening configuration
     - 12
     - about 225
   * - Whole run
     - 60
     - 631

The routing of ``afkeep_and2dr_1`` takes most of the layout stage, and it is run
twice, once in the tests and once in ``make``. With the committed placement and net
order it routes at the first attempt, so its time does not depend on retries.
OpenROAD's pin access takes about 10 s of the layout stage.
