Continuous integration
======================

``.ci/run`` builds a Python 3.11 virtual environment from ``requirements.txt``,
runs ``make test``, prints ``signoff/pending`` and runs ``make``, which rebuilds
every view and runs ``signoff run signoff/afkeep.toml``. It fails when signoff ends
in SIGNOFF FAIL or SIGNOFF ERROR. It needs ngspice, KLayout, Magic, Netgen and
``signoff`` on the path and the kit under ``PDK_ROOT``.

The stage times below were measured on two cores in the run recorded in
``runs/issue3.md``.

.. list-table::
   :header-rows: 1

   * - Stage
     - Budget (min)
     - Measured (s)
   * - Install
     - 3
     - 12
   * - Tests
     - 2
     - 3
   * - Layouts and views
     - 3
     - about 32
   * - signoff, library configuration
     - 14
     - about 70
   * - Whole run
     - 60
     - 117

The routing of ``afkeep_and2dr_1`` takes most of the layout stage. It follows a
fixed net order with which every net routes at the first attempt, so its time does
not depend on retries.
