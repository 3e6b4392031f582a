Characterisation
================

The kit's characterisation assumes a DC supply, so we characterise our cells ourselves. ``make lib`` extracts every cell with ``signoff extract`` and runs ``char/characterise.tcl`` on those netlists, which are the ones that sign-off simulates again. The characteriser writes ngspice decks, runs them through the run queue in ``char/queue.tcl`` (one folder and one ngspice thread for each run, as many runs at once as there are cores), reads back the measures and writes one Liberty file for each CI corner (``build/lib/zirad__CORNER.lib``) and the Verilog of each cell with its specify block (``build/verilog/CELL.v``). ``make views`` copies both into ``lib/`` and ``verilog/``, and the rebuilt check holds the committed files to the rebuilt ones.

The decks include only the kit model files from ``libs.tech/combined`` that our netlists need: the fet parameters of the corner's process, the nominal resistor and capacitor parameters, ``models_global.spice`` and ``models_fet.spice``. The list is kept in ``char/decks.tcl``, and the swing study reads it too. Before ``deck::header`` writes a deck, it checks that every subcircuit and model that the netlist takes from outside itself is defined in those files, so a netlist with a device outside them (a poly resistor, say) stops with a message that names the device and the netlist. Without the bjt, diode, resistor, capacitor and corner files, the models load in about 0.15 s instead of 0.35 s. Many grid points run in one ngspice process, each with ``alterparam`` and ``reset``, and every run is limited by its step count, never by time.

The model
---------

An MQSERL cell is modelled as a latch that is open while VPHI is high. Its output has the latch's ``IQ`` as function, and the latch takes the cell's function as ``data_in`` and VPHI as ``enable``. The Liberty of zi_mq_inv_1 therefore holds these groups:

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Group
     - Index
     - Measured as
   * - VPHI to Y, ``rising_edge``
     - VPHI slew by load
     - the cell evaluates the old input while open, is closed by a sharp VPHI edge, its input moves, and VPHI rises again with the table slew
   * - A to Y, ``combinational``
     - A slew by load
     - VPHI held high, the slower of two histories (open throughout, or closed and opened again 15 ns before the edge)
   * - setup and hold of A, ``setup_falling`` and ``hold_falling``
     - VPHI slew by A slew
     - the least offset at which the held output lands within 10 percent of vdd of a reference run, with 1 fF and with max_capacitance on Y, the worse of the two (see below)
   * - pin capacitance of A, VPHI and VPHIB
     - none
     - charge over swing, open and closed, the greatest of the states
   * - leakage, one state for each input and VPHI level
     - none
     - DC power of all sources, inputs at their stated levels
   * - internal power of Y, related to VPHI
     - VPHI slew by load
     - energy of the period in which Y changes, less the energy of the next period, in which Y is evaluated again
   * - internal power of VPHI, one state for each input value
     - VPHI slew
     - energy of a period in which Y is evaluated again, the greatest over the loads, because an input pin's table has no load axis

The grids are the plan's. The VPHI and input slews are 0.74, 1.48, 2.95, 14.8 and 73.8 ns (a sine at 400, 200, 100, 20 and 4 MHz), and the loads run in five steps from 1 fF to the cell's max_capacitance, which the full-sine bench sets (17 fF for zi_mq_inv_1, 14.5 fF for zi_mq_nand2_1 and 9 fF for zi_mq_xor2_1, see the datasheets). Every table with a load axis carries its own index_1 and index_2, because the cells differ in max_capacitance, and the library's templates hold the first cell's grid. Constraint tables use 0.74, 1.48 and 73.8 ns on both axes. The specify block takes its delays at 1.48 ns and the middle load of each cell (8.5 fF for zi_mq_inv_1), and its limits at 1.48 ns on both pins, as minimum, typical and maximum over the three corners, where typical is tt_027C_1v80.

Edges, levels and thresholds
----------------------------

Every input edge is half a cosine, drawn from the ``[models] waveform`` points in ``signoff/library.toml``, so that the characteriser and sign-off drive the same edge. Its 10 to 90 percent time is 0.592 of its duration. Inputs swing between the levels that the same file gives for the cell (0.65 and 1.11 V for every MQSERL pin, from the swing bench), which are the stated swing of a driving MQSERL cell. Sharp edges that only set a start state have a 50 ps slew.

Delays run from the input's 50 percent point (the middle of its swing for A, 0.9 V for VPHI) to 0.9 V on the output. Slews run between 10 and 90 percent of vdd, except that the first threshold is kept at least 90 mV (5 percent of vdd) beyond the level the output starts from. A held output creeps by leakage and coupling as VPHI starts to rise, and a held low at 0.17 V passes 0.18 V well before its edge. With the margin the slew times the edge and not the creep, and it moves smoothly with the start level, so two runs whose lows start a few millivolts apart give the same entry. For example, a low that starts at 0.15 V is timed from 0.24 V to 1.62 V, and one at 0.05 V from 0.18 V. Held highs often start above vdd (up to 1.92 V), where a threshold taken as a share of the way from the start level would land on the droop of the held high, so the upper threshold stays at 90 percent of vdd. The cell is held for 4.5 ns plus half the VPHI edge's duration before the edge starts, so a slower clock holds it longer, as a sine would.

For the A to Y arc we also simulated a third history, with the cell opened on the old input after it was closed on the new one. At no CI corner and grid point did it exceed the slower of the other two by more than 0.1 percent or 2 ps, so we dropped it to keep within the CI time budget (see CI time budget).

Setup and hold
--------------

An MQSERL cell captures A as VPHI falls, and a late A leaves the output held part of the way. For setup, A moves to its new level a time s before VPHI falls through 0.9 V. For hold, A moves from the level it held a time h after VPHI falls. The reference run moves A long before VPHI starts to fall (setup) or long after it has fallen (hold), and the cell works when the held output at the end of the run has moved no more than 10 percent of vdd from the reference towards the other value. A level nearer its own rail than the reference counts as working. In zi_mq_xor2_1 a late move shares charge with the stage and leaves the reference itself 0.2 V off the rail, while an earlier move lets the open cell pull Y back to 0.02 V (hold of A falling with B high, ss -40 C). A two-sided test took that better level for a failure, which made the hold 0.27 ns too pessimistic for sign-off. The hold reference is a late move and not an A that never moves, because a move after closing still shares charge between the held output and the stack. Against an A that never moved, the held level differed by more than 1 percent of vdd at every h we tried.

The held output is the cell's storage node, so the constraints depend on the load on Y. A late A must still pull the load to its new level before P1 and N1 close, so setup grows with the load, and a heavier load lets A move earlier after the close, so hold falls with it. Liberty's constraint tables have no load axis, and a timer applies them at every load up to max_capacitance. Each constraint is therefore searched with 1 fF and with max_capacitance on Y, and the table takes the worse of the two. With max_capacitance the setup of zi_mq_inv_1 at 1.48 ns on both axes is about twice that with 1 fF (A falling at tt_027C_1v80: 3.35 against 1.58 ns in the liberty_timing bench on this change), and ``make char-walk`` on this change took every setup entry with max_capacitance. The hold is taken with 1 fF, except that with a rising input at 73.8 ns and a fast VPHI, max_capacitance is worse at tt_027C_1v80 and tt_125C_1v80 (zi_mq_inv_1 at tt_125C_1v80, VPHI at 0.74 ns: 9.61 against 7.48 ns in the same walk). The setups are therefore pessimistic for a lightly loaded cell. The liberty_timing bench searches the setup of every input again at 1.48 ns on both axes with both loads, and holds the tables to the worse within 5 percent or 2 ps (rows ``liberty_timing*_setup_*``).

Sign-off's arcs check simulates each setup at one grid point with 1 fF on Y, and calls a setup too much when the cell still works 30 percent short of it. A setup at max_capacitance is that much longer than the one at 1 fF at most of the points it picks, so 18 setup items of the three cells fail there (``signoff run signoff/zirad.toml --only arcs`` on this change). They stay in signoff/pending, and the bench rows stand in for them. A Liberty constraint table can take the load as a third index with ``related_output_pin``. OpenSTA reads such a table without a warning, but whether OpenSTA and sign-off apply its load has not been tried.

Each search starts from a bracket whose failing end is checked first. It narrows the bracket around a guess from the entries already found, and then takes false-position steps with the Illinois rule until the bracket is 2 ps wide. The guess for an entry with found entries beside and above it is the entry beside plus the change between the two above, which in a traced setup search of zi_mq_inv_1 at tt_027C_1v80 landed within 25 ps of the result, so its first two probes lie 30 ps and 3 percent either side of it. Otherwise the guess is the entry beside or above, with probes 0.1 ns and 25 percent either side. The search stops after 40 steps, and a bracket that fails to hold or to close is a failed measure. A search takes about 12 runs. Each run starts the first edge 5 ns after time zero at the earliest, because the circuit starts from its operating point and an idle lead adds only time steps.

Energy
------

Internal power is energy as the specification defines it: the energy drawn from VPHI, VPHIB and VPWR less the energy returned to them, integrated over whole periods of a sine power clock whose 10 to 90 percent time is the table slew. Each run drives the input through old, new, new, old and old values, one period each, with the input moving at the VPHI trough. Here the input is driven as an MQSERL driver at the stated swing leaves it: at the stated level while the cell is closed, and following VPHI up (a 1) or VPHIB down (a 0) beyond it while the cell is open. A constant held level, as the timing runs use, leaves the pull-up of zi_mq_inv_1 barely on at ss and -40 C, so Y would never settle between edges, and no real driver holds its input there while it is open. Periods 2 and 4 hold the two output edges and periods 3 and 5 the same output evaluated again. The energy stored in the load at the end of a period less that at its start is taken out of each period, as Liberty leaves the load to the tool. The second period of each pair goes on VPHI in that input state, and the edge period less the second goes on the output arc.

Sign-off's own energy check counts the supplies alone, which miss the power clocks, so ``signoff/library.toml`` tells it with ``[models] differs`` that our energy follows this definition, and it does not compare energy. The integrator is held to a hand calculation instead: a 1 kOhm, 100 fF RC driven by one period of a 20 ns sine dissipates 7.99 fJ by (pi^2/8)(RC/T)CV^2 for each half period, and the integrator gives 7.99 fJ (tests/char_energy.test). That formula is no model of the cell, whose loss comes mostly from the step from the held level when P1 or N1 opens. The Liberty energy bench (``benches/liberty_energy.tcl``) then holds the tables of each cell to a second simulation: the whole 1.48 ns row under a continuous sine of ten periods, with its own bookkeeping, must agree within 10 percent entry by entry. Rise and fall differ by a factor of about 2.4 at 1 fF, so a swapped edge fails it. At the CI corners the entries of zi_mq_inv_1 agree within 0.4 percent (``signoff run signoff/zirad.toml``).

Capacitance and leakage
-----------------------

Pin capacitance is the charge that the pin's source delivers over one edge, divided by the swing. The static current that flows through an open cell at the end of the window is taken out first, because at 125 C it would otherwise add several femtofarads. Each input is moved with the cell open and closed, and both power clocks are moved together at every input value. The Liberty value is the greatest of these.

Leakage is the DC power of every source (VPWR, VPHI, VPHIB and the inputs) at each input value with VPHI high and low. An open cell whose input sits at its held level draws a crowbar current through the partly-on device of the opposite side. This is the largest static term of the cell.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - zi_mq_inv_1, leakage (nW)
     - tt_027C_1v80
     - ss_n40C_1v80
     - tt_125C_1v80
   * - open, A at 0.65 V
     - 1227
     - 38.6
     - 3499
   * - open, A at 1.11 V
     - 357
     - 1.63
     - 4193
   * - closed, either A
     - 0.013
     - 0.012
     - 0.066

These figures come from the committed Liberty, made by ``make lib``.

Decks and runs
--------------

Every deck is written as its circuit and one block of control lines for each grid point, and each block can run on its own. A deck that fails, whether ngspice stops or a measure is missing, runs again one point to a deck, so a point that fails to converge is named alone and the other points keep their figures.

The instances of the input arcs run one to a deck. An instance that shares its transient takes the time steps of every other, and the two histories move at different times, so each pays for both. Alone, an instance needs a finer floor on the slow edges to hold its figures, at least 2000 steps for each run against 500 when 16 instances share it, and it is still about half the cost. The VPHI arc and energy instances all move at the same times and keep one transient for each cell. Alone, at the same step rules, their 73.8 ns points moved by up to 1.2 percent (VPHI slew) and 10 percent (the energy of VPHI in a steady state), and the VPHI arcs still moved past the bounds of ``make char-compare`` at 2000 steps a run.

Most timing instances set no table entry at most grid points, because the table takes the slowest history and side state. ``make char-walk`` runs every point of every timing deck at the CI corners and writes ``cells/CELL/CELL.slowest``, which lists, for each corner and deck, the points at which the deck sets an entry. A constraint deck within 2 ps of the slowest counts too, because a search lands anywhere within its resolution. The walk is also what picks the load of each constraint, because the deck at the other load sets no entry and is then left out. ``make lib`` then runs only those points. The arcs come out the same as in the full run, because each point is the same transient, and the constraints within the search resolution, because a search seeds from other entries. Each table carries a stamp of the netlist and the deck text of its cell and corner (without the include paths), and ``make lib`` runs every point of a cell whose stamp differs, with a note in its output. After a change to a cell, its levels or the decks, ``make char-walk`` must be run again and its tables committed.

The characteriser writes the seconds, transients, simulated time and time points of every deck to ``build/char/times.txt``, and their sums by cell and kind of deck to ``build/char/profile.txt``. Each transient echoes its stop time and ngspice's count of time points for this.

Comparing two versions of the decks
-----------------------------------

When we change the decks, for example to cut runs, we show that the Liberty has not moved. ``make char-compare`` takes ``char/`` from the commit ``COMPARE_REF`` (by default e01bf2c), sets it in ``build/compare/old`` beside copies of the current ``cells/``, ``signoff/`` and ``lef/`` and a link to the current ``build/extracted``, and runs that characteriser there. Both versions therefore see the same netlists and settings. ``char/compare.tcl`` then reads the old and the new Liberty of each CI corner and writes its report to ``build/compare/report.txt``. It can also be run by hand on any pairs of files::

    tclsh char/compare.tcl OLD.lib NEW.lib ?OLD.lib NEW.lib ...?

The two files of a pair must have the same structure: the same cells, pins, timing groups (by related_pin, timing_type and timing_sense), internal_power groups (by related_pin and when), leakage_power groups (by when) and tables, each with the same template, indices and shape. Every other attribute must be equal. A difference in structure, a missing or unreadable file or a time_unit other than 1ns fails. Each figure is then held to the bound of its kind, taken relative to the larger magnitude of the two, so that the order of the files does not matter:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Kind
     - Tables or attributes
     - Bound
   * - delay
     - cell_rise, cell_fall
     - 1 percent or 1 ps, whichever is looser
   * - slew
     - rise_transition, fall_transition
     - 1 percent or 1 ps, whichever is looser
   * - constraint
     - rise_constraint, fall_constraint under setup and hold
     - 1 percent or 2 ps (the search resolution), whichever is looser
   * - energy
     - rise_power, fall_power
     - 2 percent
   * - scalar
     - capacitance, max_capacitance, area, cell_leakage_power, leakage_power value
     - 1 percent

The report gives one line for each kind with the number of entries, the largest difference (in ps for times, in percent for the others) and where it is, then every entry past its bound and a last line of ``compare: PASS`` or ``compare: FAIL``. A kind with no entries fails too.

We ran ``make char-compare`` once on the change that split the input arcs and brought in the slowest-state tables, against e01bf2c, the characteriser before it, on the same netlists. Every entry was within its bound:

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Kind
     - Largest difference
     - Where
   * - delay
     - 5.3 ps
     - zi_mq_nand2_1, A to Y fall, ss_n40C_1v80, 73.8 ns and 1 fF (-13.954 against -13.960 ns)
   * - slew
     - 40.1 ps
     - zi_mq_nand2_1, B to Y rise, tt_027C_1v80, 73.8 ns and 1 fF (8.426 against 8.386 ns, 0.48 percent)
   * - constraint
     - 2.1 ps
     - zi_mq_xor2_1, setup of B falling, tt_027C_1v80, 73.8 ns on both pins
   * - energy
     - 0
     - the energy decks did not change
   * - scalar
     - 0
     - capacitance, leakage and area did not change

The largest differences sit at the 73.8 ns points, where the step count sets the time points. For zi_mq_nand2_1, B to Y fall at tt_125C_1v80, 73.8 ns and 6.75 fF, one instance alone at 500, 1000, 2000 and 5000 steps gave 47.0, 42.9, 41.8 and 41.4 ps, against 41.8 ps from the old deck, in which 8 instances shared the time points. That is why an input arc instance alone runs at least 2000 steps.

Tests
-----

tests/char_measure.test, tests/char_liberty.test, tests/char_config.test, tests/char_specify.test, tests/char_energy.test, tests/char_slew.test, tests/char_compare.test, tests/char_decks.test and tests/char_batch.test cover the measure reader, the table writer and its bounds, the values read from the sign-off configuration, the specify writer, the energy integrator, the slew thresholds against hand figures on drawn edges, the Liberty comparison, the deck header's model check, and the batches, slowest-state tables and profile. The 125 C table fault (tests/faults/scale_125c_table.tcl) scales one delay table of the committed tt_125C_1v80 Liberty by 1.2, and the faults check of ``signoff run`` expects arcs to fail on it.
