CI time budget
==============

CI must end within 60 minutes on a machine with 2 cores. We budget time as the number of runs times the measured seconds for each run, and every change that adds cells or corners measures it again. Each ngspice run uses one thread and is limited by its step count, never by time.

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - Stage
     - Budget on 2 cores
     - Basis
   * - Build and block
     - 8 min
     -
   * - Characterisation
     - 15 min
     - about 0.1 to 0.3 s for each point at 500 steps a period, delay tables of 25 points, constraint tables of 3 by 3, three corners
   * - Own benches in CI
     - 5 min
     - the other benches run from make corners
   * - Sign-off
     - 25 min
     - measured on the first cell and scaled
   * - Tests
     - 2 min
     -

The stages add up to 55 minutes, which leaves 5 minutes for setting up the machine.

Measured
--------

``.ci/run`` runs ``make check``, which times its three stages and prints ``stage NAME: N s`` after each. The build stage holds the build, the block and the characterisation, and the sign-off stage holds our own benches, because they run as sign-off bench rows. ``.ci/run`` also prints the number of cores first, because times taken on a machine with more cores do not carry over to the 2-core budget.

The first measured run is CI on the first two cells (zi_mq_inv_1 and zi_tap_1), taken with ``.ci/run`` on a fresh clone pinned to 2 cores (``taskset -c 0,1``). The sign-off stage covers the lock, DRC, abutment, LVS, extraction, LEF, originality, the rebuilt views and the logic runs of zi_mq_inv_1 at three corners. Characterisation and benches are not built yet, so those budgets are still unmeasured.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Stage
     - Budget
     - Seconds on 2 cores
   * - Build
     - 23 min
     - 3
   * - Tests
     - 2 min
     - 1
   * - Sign-off
     - 30 min
     - 11

With two cells the sign-off run takes about 5 s for each cell on 2 cores, so
the drawn checks of the five first-release cells and the tap stay well inside
the budget. The models checks and the routed block will set the real figure.
