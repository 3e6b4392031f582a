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
     - 813 s, of which 799 s characterisation
   * - Tests
     - tclsh tests/all.tcl
     - 2 min
     - 4 s
   * - Sign-off
     - signoff run (25 min), our own benches (5 min)
     - 30 min
     - 1,467 s, of which 1,430 s for the spec check and its bench rows

The stages add up to 55 minutes, which leaves 5 minutes for setting up the machine. The measured column is CI on zi_mq_inv_1, zi_mq_nand2_1, zi_mq_xor2_1 and zi_tap_1, taken with ``.ci/run`` on a fresh clone of 37f1cb0 pinned to 2 cores (``taskset -c 0,1``) on an otherwise idle machine, 38 min in all. The spec check grew from 836 s on af24341 to 1,430 s with the swing bench's new loads and walk. Characterisation did not change, and its 799 s against 727 s on af24341 is the spread between two runs. Characterisation fits its 15 minutes, but the bench rows take 24 minutes against 5, and the carry gate will not fit the characterisation budget (see below).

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
     - 15.5
     - 14.7
     - 15.5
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

That is about 120 s for the benches of zi_mq_inv_1 at the three CI corners. The chain bench runs once more for the path that zi_mq_nand2_1 leads (row chain_nand2_400, two ngspice runs), which took 2.9 to 3.0 s a corner on the extracted cells of this change with ``taskset -c 0,1 tclsh benches/chain.tcl -lead zi_mq_nand2_1 -corner CORNER -workers 2``. The swing bench loads Y with 1 fF and one zi_mq_inv_1 besides 5 fF, max_capacitance and 20 fF, and walks every change of input vector. Its figures, here and for the two-input cells below, were taken on the extracted cells of 2c409cf, each run alone on an otherwise idle machine with ``taskset -c 0,1 tclsh benches/swing.tcl -cell CELL -corner CORNER -workers 2``.

The liberty_timing bench of each cell runs two to eight setup searches at each of its two loads and one run of the VPHI arcs at four points. Each run alone on 2 cores (``taskset -c 0,1 tclsh benches/liberty_timing.tcl -cell CELL -corner CORNER -workers 2``) on the extracted cells of af24341 took 2.6 to 2.9 s a corner for zi_mq_inv_1, 6.3 to 7.2 s for zi_mq_nand2_1 and 30 to 31 s for zi_mq_xor2_1, 120 s for the three cells at the three CI corners. The spec check in CI grew from 620 s to 836 s with them, more than their 120 s alone.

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
     - 15.5 / 14.7
     - 66.7 / 67.1
     - 133.3 / 114.6
     - 215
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

The XOR costs most, because it holds 18 transistors against the inverter's 4 and its swing walk has fourteen vectors, each on five loads. Its Liberty energy bench runs 20 copies of the cell in one ngspice run, about 84 s a corner on one core. On the extracted cells in CI on 2 cores, the spec check with every bench row took 717 s for the three corners, and 620 s on the change whose decks load five model files instead of thirteen (.ci/run at f03ff8d), so the own benches overrun their 5 minutes by about 5. The largest parts to cut are the XOR's swing, energy and Liberty energy runs, which this change did not touch.

Characterisation
----------------

``char/characterise.tcl`` prints the seconds of ngspice and the number of runs for each corner, and writes the seconds, transients, simulated time and time points of every deck to ``build/char/times.txt`` and their sums by cell and kind of deck to ``build/char/profile.txt`` (doc/characterisation.rst). The three MQSERL cells at the three CI corners, each run alone pinned to 2 cores (``taskset -c 0,1``, two workers). The decks of e01bf2c are those its characteriser wrote for the same netlists, run with the same profile lines, and ``make lib`` ran on a fresh build:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Characteriser
     - Wall time (s)
     - Seconds of ngspice
     - ngspice runs
   * - decks of e01bf2c
     - 1,110
     - 2,207
     - 10,387
   * - decks of this change, ``make lib``
     - 652
     - 1,300
     - 7,925

By cell and kind of deck, in the same two runs (time points in thousands, simulated time in microseconds, over the three corners):

.. list-table::
   :header-rows: 1
   :widths: 18 13 10 10 13 12 12 12

   * - Cell
     - Kind of deck
     - Seconds, before
     - Seconds, after
     - Transients, before / after
     - Simulated us, before / after
     - Time points (k), before
     - Time points (k), after
   * - zi_mq_inv_1
     - vphi
     - 10
     - 8
     - 75 / 75
     - 6.1 / 6.1
     - 83
     - 83
   * - zi_mq_inv_1
     - input
     - 18
     - 36
     - 75 / 259
     - 4.9 / 17.0
     - 91
     - 579
   * - zi_mq_inv_1
     - setup
     - 32
     - 21
     - 660 / 605
     - 97.5 / 84.3
     - 356
     - 296
   * - zi_mq_inv_1
     - hold
     - 30
     - 23
     - 658 / 586
     - 96.7 / 86.0
     - 351
     - 284
   * - zi_mq_inv_1
     - energy
     - 14
     - 13
     - 75 / 75
     - 23.9 / 23.9
     - 203
     - 203
   * - zi_mq_inv_1
     - capacitance
     - 2
     - 2
     - 3 / 3
     - 0.1 / 0.1
     - 7
     - 7
   * - zi_mq_inv_1
     - leakage
     - 1
     - 1
     - 0 / 0
     - 0.0 / 0.0
     - 0
     - 0
   * - zi_mq_nand2_1
     - vphi
     - 36
     - 31
     - 75 / 75
     - 6.1 / 6.1
     - 84
     - 84
   * - zi_mq_nand2_1
     - input
     - 58
     - 89
     - 75 / 511
     - 4.9 / 32.9
     - 92
     - 1139
   * - zi_mq_nand2_1
     - setup
     - 86
     - 64
     - 1357 / 1206
     - 199.6 / 169.7
     - 731
     - 588
   * - zi_mq_nand2_1
     - hold
     - 87
     - 61
     - 1320 / 1177
     - 195.2 / 172.5
     - 704
     - 571
   * - zi_mq_nand2_1
     - energy
     - 53
     - 45
     - 75 / 75
     - 23.9 / 23.9
     - 209
     - 209
   * - zi_mq_nand2_1
     - capacitance
     - 7
     - 8
     - 3 / 3
     - 0.1 / 0.1
     - 7
     - 7
   * - zi_mq_nand2_1
     - leakage
     - 2
     - 1
     - 0 / 0
     - 0.0 / 0.0
     - 0
     - 0
   * - zi_mq_xor2_1
     - vphi
     - 181
     - 146
     - 75 / 75
     - 6.1 / 6.1
     - 97
     - 97
   * - zi_mq_xor2_1
     - input
     - 555
     - 219
     - 75 / 512
     - 4.9 / 32.4
     - 128
     - 1171
   * - zi_mq_xor2_1
     - setup
     - 384
     - 143
     - 2870 / 1313
     - 445.6 / 199.2
     - 1636
     - 687
   * - zi_mq_xor2_1
     - hold
     - 408
     - 137
     - 2838 / 1288
     - 431.0 / 191.4
     - 1568
     - 643
   * - zi_mq_xor2_1
     - energy
     - 222
     - 232
     - 75 / 75
     - 23.9 / 23.9
     - 228
     - 228
   * - zi_mq_xor2_1
     - capacitance
     - 21
     - 20
     - 3 / 3
     - 0.1 / 0.1
     - 7
     - 7
   * - zi_mq_xor2_1
     - leakage
     - 2
     - 2
     - 0 / 0
     - 0.0 / 0.0
     - 0
     - 0

The cost of a transient is its time points times the transistors and parasitic nodes that it holds. What sets the time points:

- The 73.8 ns slew. Its edge lasts 125 ns, so a VPHI or input arc run lasts about 160 ns and a constraint probe about 380 ns, against 35 ns and 12 ns at 0.74 ns. At least 500 steps for each run (2000 for an input arc alone) set the steps there.
- The preset histories. Each arc run holds the cell 9.5 to 14 ns in a state before the measured edge, as a sine would, and the 50 ps preset edges and the 11 corners of every pwl edge are breakpoints, each of which takes several short steps.
- The step limits. The sharp points step at a fiftieth of the edge or less (25 ps at 0.74 ns), across the whole run.
- The searches. A setup or hold entry takes a reference run, a check of the failing end, two probes around a guess and false-position steps to a 2 ps bracket, 11 to 12 runs for each entry.
- The energy runs. Five periods at a 500th of a period each, about 3,000 time points for each run.

What we cut, each held to the old Liberty by ``make char-compare``:

- Input arcs run one instance to a deck, with at least 2000 steps a run. In its shared deck each instance paid for the steps of all 16 (XOR), and one alone costs about three quarters as much even at four times the step count (421 to 500 s for the XOR's 48 decks with every point, against 634 s for its three shared decks, both on seven workers). The inverter's four instances gain nothing from it, and its input arcs cost twice as much.
- The slowest-state tables of ``make char-walk`` leave out the input arc points and constraint searches that set no entry: 57 percent of the XOR's input arc points, 15 percent of the NAND's and 14 percent of the inverter's, and half of the XOR's constraint searches.
- Constraint runs start 5 ns before their first edge instead of 10 ns, with about the same step limit, and each search starts from a guess from three found entries.
- The decks load five model files instead of thirteen, about 0.2 s less for each of the 181 decks.

Every constraint is searched with 1 fF and with max_capacitance on Y (Characterisation, Setup and hold). ``make char-walk`` runs both, 19,404 runs and 3,246 s of ngspice at the three CI corners, 408 s on 8 workers for af24341. ``make lib`` runs only the load that sets each entry, 7,662 runs against 7,925 before, so CI runs no more searches than it did.

What is left is the XOR's VPHI arc and energy decks, about a third of the total, because their eight and four instances share one transient, and alone they moved their slow points past the comparison's bounds (doc/characterisation.rst). The constraint searches are another third, at 11 to 12 runs an entry.

The three cells now fit the 15 minutes, but not the target of 5 minutes that leaves room for the rest of the first release. We project the other cells from the measured cost for each instance, point and transistor of each kind of deck: the input arcs (7.2 s for each sensitised pin and side state and transistor, divided by the number of side states that compete for an entry), the VPHI arcs in a shared deck (1.0 s for each output transition and transistor), energy (3.2 s for each pair of vectors and transistor) and the constraint decks (2.2 s for each deck and transistor, divided likewise). The counts of zi_dc_maj3_1 and the next release's cells are those of their functions, and their transistors are estimates.

.. list-table::
   :header-rows: 1
   :widths: 22 10 40 28

   * - Cell
     - Transistors
     - Instances (input pin and side, output transitions, energy pairs, constraint decks)
     - Seconds of ngspice, three corners
   * - zi_mq_inv_1
     - 4
     - 1, 2, 1, 4
     - 104 (measured)
   * - zi_mq_nand2_1
     - 6
     - 2, 6, 3, 8
     - 298 (measured)
   * - zi_mq_xor2_1
     - 18
     - 4, 8, 4, 16
     - 899 (measured)
   * - zi_dc_maj3_1
     - about 14
     - 6, 32, 16, 24
     - about 1,900
   * - zi_rs_buf_1
     - about 6
     - 1, 0, 1, 0
     - about 50
   * - zi_mq_fa_1
     - about 30
     - 18, 64, 32, 48
     - about 7,000
   * - zi_mq_dff_1
     - about 12
     - 1, 2, 1, 4
     - about 300

The five first-release cells come to about 3,250 s of ngspice, 27 minutes on 2 cores against 15, and the full adder alone would take an hour. Characterising every cell at every grid point in each CI run does not scale to the next release, whatever the decks cost. That is a row of signoff/pending.

Earlier stages
--------------

The first measured run, on the first two cells before the characteriser existed, took 3 s to build, 1 s for the tests and 11 s for the sign-off on 2 cores. The sign-off then covered the lock, DRC, abutment, LVS, extraction, LEF, originality, the rebuilt views and the logic runs of zi_mq_inv_1 at three corners, about 5 s for each cell.
