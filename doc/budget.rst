CI time budget
==============

CI must end within 60 minutes on a machine with 2 cores. We budget time as the number of runs times the measured seconds for each run, and every change that adds cells or corners measures it again. Each ngspice run uses one thread and is limited by its step count, never by time.

``.ci/run`` runs ``make check``, which has three stages and prints ``stage NAME: N s`` after each. The build stage holds the cells, their extraction, the characterisation and, later, the routed block. The sign-off stage holds our own benches, because they run as sign-off bench rows. ``.ci/run`` also prints the number of cores first, because times taken on a machine with more cores do not carry over to the 2-core budget.

.. list-table::
   :header-rows: 1
   :widths: 14 42 14 30

   * - Stage
     - Contents and budget of each part
     - Budget on 2 cores
     - Measured on 2 cores
   * - Build
     - cells, extraction and routed block (8 min), characterisation (15 min)
     - 23 min
     - 1238 s, of which 1224 s characterisation
   * - Tests
     - tclsh tests/all.tcl
     - 2 min
     - 2 s
   * - Sign-off
     - signoff run (25 min), our own benches (5 min)
     - 30 min
     - 744 s, of which 717 s for the spec check and its bench rows

The stages add up to 55 minutes, which leaves 5 minutes for setting up the machine. The measured column is CI on zi_mq_inv_1, zi_mq_nand2_1, zi_mq_xor2_1 and zi_tap_1, taken with ``.ci/run`` on a fresh clone pinned to 2 cores (``taskset -c 0,1``), 33 min 4 s in all. Two parts are over their share. Characterisation takes 20.4 minutes against 15, and the bench rows take about 12 minutes against 5. CI as a whole still ends in half its hour, but the last two first-release cells and the routed block must fit in the other half, which they will not at the rate the XOR set (see below).

Benches
-------

Each bench runs once for each corner and spreads its ngspice runs over the cores. Wall time on 2 cores for one bench at one corner, each run alone with ``taskset -c 2,3 tclsh benches/NAME.tcl -corner CORNER``:

.. list-table::
   :header-rows: 1
   :widths: 25 15 20 20 20

   * - Bench
     - ngspice runs
     - tt_027C_1v80 (s)
     - ss_n40C_1v80 (s)
     - tt_125C_1v80 (s)
   * - swing
     - 6
     - 7.1
     - 9.1
     - 8.5
   * - full_sine
     - 5
     - 4.2
     - 3.5
     - 3.5
   * - chain
     - 4
     - 7.6
     - 7.2
     - 8.2
   * - energy
     - 12
     - 11.7
     - 10.2
     - 12.2
   * - liberty_energy
     - 1
     - 2.2
     - 1.7
     - 3.0

That is about 100 s for the benches of zi_mq_inv_1 at the three CI corners. The chain bench stays one per library.

The benches of the two-input cells were timed the same way on their schematic stand-ins, two workers on two cores (``taskset -c 4,5 tclsh benches/NAME.tcl -cell CELL -corner CORNER -workers 2``), while the machine's other cores were busy. The extracted netlists will add their wiring capacitance, so expect these figures to grow a little.

.. list-table::
   :header-rows: 1
   :widths: 22 26 13 13 13 13

   * - Bench
     - ngspice runs for each cell
     - zi_mq_inv_1, tt / ss (s)
     - zi_mq_nand2_1, tt / ss (s)
     - zi_mq_xor2_1, tt / ss (s)
     - three cells, tt (s)
   * - swing
     - 6
     - 9.7 / 7.2
     - 16.1 / 15.3
     - 36.1 / 36.7
     - 62
   * - full_sine
     - 5
     - 4.2 / 3.8
     - 4.4 / 4.7
     - 20.9 / 23.4
     - 30
   * - energy
     - 12
     - 10.9 / 9.8
     - 21.2 / 20.3
     - 38.2 / 34.7
     - 70
   * - vectors
     - 2
     - 1.7 / 1.6
     - 2.4 / 2.1
     - 4.0 / 4.1
     - 8

The XOR costs most, because it holds 18 transistors against the inverter's 4 and its swing walk has nine vectors. Its Liberty energy bench runs 20 copies of the cell in one ngspice run, about 84 s a corner on one core. On the extracted cells in CI, the spec check with every bench row took 717 s for the three corners, so the own benches overrun their 5 minutes by about 7. The largest parts to cut are the XOR's swing, energy and Liberty energy runs.

Characterisation
----------------

``char/characterise.tcl`` prints the seconds of ngspice and the number of ngspice runs for each corner, and writes the wall time of every deck to ``build/char/times.txt``. For zi_mq_inv_1 in the CI run above:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Corner
     - ngspice runs
     - Seconds of ngspice
   * - tt_027C_1v80
     - 545
     - 41
   * - ss_n40C_1v80
     - 546
     - 45
   * - tt_125C_1v80
     - 509
     - 40

That is 126 s of ngspice in 1,600 runs, or 64 s of wall time on 2 cores. Run alone on one core, each corner of zi_mq_inv_1 takes about 4 s for the VPHI arcs, 8 s for the input arcs, 5 s for energy, 24 s for the four constraint searches and 1 s for capacitance and leakage.

We project the five first-release cells from these figures, scaling each part by the number of instances or decks that the cell needs: output transitions for the VPHI arcs, sensitised pins and side states for the input arcs and constraint searches, and transition pairs for energy. zi_dc_maj3_1 is counted with setup and hold of each input pair in both side states, and zi_rs_buf_1 with one input arc and no power clock.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Cell
     - Scale against zi_mq_inv_1
     - Seconds of ngspice, three corners
   * - zi_mq_inv_1
     - measured
     - 126
   * - zi_mq_nand2_1
     - 3 times the transitions, 2 times the searches
     - 280
   * - zi_mq_xor2_1
     - 4 times the transitions and the searches
     - 500
   * - zi_dc_maj3_1
     - about 4 times the arcs, 6 times the searches
     - 740
   * - zi_rs_buf_1
     - one input arc
     - 15

The five cells come to about 1,660 s of ngspice, which is 14 minutes on 2 cores, inside the 15 minutes of the characterisation budget with little to spare.

The two-input cells came in over this projection. In the CI run above, the three cells took 2,436 s of ngspice in 10,358 runs, 1,224 s of wall time on 2 cores:

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Cell
     - Projected (s)
     - Measured (s)
   * - zi_mq_inv_1
     - 126
     - 118
   * - zi_mq_nand2_1
     - 280
     - 359
   * - zi_mq_xor2_1
     - 500
     - 1,959

The projection scaled the number of instances and decks but not the size of each instance, and a run costs about as much as the transistors it holds. Every XOR instance has 18 against the inverter's 4. Of the XOR's 1,959 s, the input arcs take 656 s (16 instances in each run), the setup and hold searches 822 s (16 decks), energy 255 s and the VPHI arcs 196 s. Scaled the same way, zi_dc_maj3_1 would take well over its projected 740 s, so CI cannot take it as things stand. Before it is added, the input-arc and constraint decks must get cheaper, for example by running only the histories and side states that set each table entry once the slowest ones are known. The constraint searches are the largest part, so they are the first place to cut grid points when a cell is measured over its share. To fit, the A to Y tables already run two histories instead of three (doc/characterisation.rst).

Earlier stages
--------------

The first measured run, on the first two cells before the characteriser existed, took 3 s to build, 1 s for the tests and 11 s for the sign-off on 2 cores. The sign-off then covered the lock, DRC, abutment, LVS, extraction, LEF, originality, the rebuilt views and the logic runs of zi_mq_inv_1 at three corners, about 5 s for each cell.
