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

``.ci/run`` runs three timed stages and prints ``stage NAME: N s`` after each. The build stage holds the build, the block and the characterisation, and the sign-off stage holds our own benches, because they run as sign-off bench rows. It also prints the number of cores first, because times taken on a machine with more cores do not carry over to the 2-core budget.

The measured stage times are entered here from the first green CI run.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Stage
     - Budget
     - Seconds
   * - Build
     - 23 min
     - not yet measured
   * - Tests
     - 2 min
     - not yet measured
   * - Sign-off
     - 30 min
     - not yet measured
