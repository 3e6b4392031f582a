zi_mq_inv_1
===========

MQSERL inverter, Y = !A, evaluated while VPHI is high and held while it is
low. The pull-up MP and pull-down MN sit between the charging switch P1 (pfet,
gate VPHIB, source VPHI) and the discharging switch N1 (nfet, gate VPHI, source
VPHIB), after Performance Analysis of Modified QSERL Circuit (Section 2). When
VPHI rises past about 1.2 V both switches open, and Y charges from VPHI or
discharges into VPHIB. As VPHI falls they close again and Y holds its charge.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Notes
   * - A
     - input
     - li1 stripe at x = 0.23 um, y 4.085 to 5.185 um
   * - Y
     - output
     - li1 stripe at x = 0.23 um, y 0.405 to 3.76 um
   * - VPHI
     - power clock
     - met1 track at y 3.91 um, LEF USE CLOCK
   * - VPHIB
     - power clock
     - met1 track at y 1.53 um, LEF USE CLOCK
   * - VPWR
     - supply
     - middle met1 rail, 1.8 V DC, biases the n-well only
   * - VGND
     - ground
     - both outer met1 rails, joined by the level above

Devices
-------

.. list-table::
   :header-rows: 1
   :widths: 15 45 20 20

   * - Device
     - Model
     - W (um)
     - L (um)
   * - P1
     - sky130_fd_pr__pfet_01v8_hvt
     - 0.84
     - 0.15
   * - MP
     - sky130_fd_pr__pfet_01v8_hvt
     - 0.84
     - 0.15
   * - MN
     - sky130_fd_pr__nfet_01v8
     - 0.42
     - 0.15
   * - N1
     - sky130_fd_pr__nfet_01v8
     - 0.42
     - 0.15

These are the starting sizes of the plan. The sizing study at the nominal
workload (200 MHz power clock, 50 MHz data, 20 fF) has not been run yet.

Function
--------

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - A
     - Y
     - Notes
   * - 0
     - 1
     - evaluated while VPHI is above mid-swing (E), held while it is below (H)
   * - 1
     - 0
     - evaluated in E, held in H

Y changes only in E. A must be set up before VPHI rises and held until it
has fallen, as the Liberty constraints give below. A chain of MQSERL cells on
one power clock ripples within one E, and only a few stages settle there, so
every block keeps to the depth rule below.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

   * - Figure
     - Value
     - Run
   * - Size
     - 1.84 by 5.44 um
     - layout generator, LEF
   * - Area
     - 10.01 um2
     - signoff run signoff/zirad.toml (lvs)
   * - Area of sky130_fd_sc_hd__inv_1
     - 3.75 um2 (1.38 by 2.72 um)
     - the kit's LEF
   * - Wiring capacitance
     - 3.03 fF
     - signoff run signoff/zirad.toml (pex)
   * - Stated swing, held low / held high
     - at most 0.65 V / at least 1.13 V
     - swing bench, signoff run signoff/zirad_corners.toml, fifteen corners
   * - Input levels
     - 0.65 V / 1.13 V
     - the stated swing of the driving MQSERL cell
   * - max_capacitance
     - 13 fF
     - ``make max-capacitance``, full-sine bench at ss -40 C
   * - Depth per E, 5 fF on each stage
     - 4 at 200 MHz, 2 at 400 MHz
     - chain bench at ss -40 C, signoff run signoff/zirad.toml
   * - Depth per E, 13 fF on each stage
     - 2 at 200 MHz, 1 at 400 MHz
     - chain bench at ss -40 C, signoff run signoff/zirad.toml

The area is 2.67 times that of the kit's inverter, above the goal of twice,
and stays listed in signoff/pending.

Swing
-----

An MQSERL output holds its value in H on the load alone, and the level it
holds is not a full rail. The swing bench (``benches/swing.tcl``) drives the
cell from a second zi_mq_inv_1, whose input is an ideal source that changes at
VPHI troughs, so A moves the way it does in a block. Each value lasts two
power-clock periods, as in the inverter chain of Performance Analysis of
Modified QSERL Circuit (Section 3), and the held level is the least high and
the greatest low of Y over the H after the second E of each value. The bench
runs at 4, 10, 40, 100, 200 and 400 MHz with 5 fF, 13 fF (max_capacitance)
and 20 fF on Y. Held levels in volts, the worst over those runs:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Corner
     - Held high
     - Held low
     - Set by
   * - tt 27 C
     - 1.304
     - 0.544
     - 4 MHz, 5 fF
   * - ss -40 C
     - 1.420
     - 0.477
     - 4 MHz, 5 fF
   * - tt 125 C
     - 1.197
     - 0.580
     - 4 MHz, 5 fF
   * - fs 125 C (worst high of fifteen)
     - 1.135
     - 0.517
     - 4 MHz, 5 fF
   * - sf 125 C (worst low of fifteen)
     - 1.254
     - 0.642
     - 4 MHz, 5 fF

The slow end of the range always sets the envelope, because a slow sine keeps
P1 and N1 weakly on for longer as they close. The stated swing is the
envelope over all fifteen corners, rounded outward to 0.65 / 1.13 V. The CI
corners alone would give 0.58 / 1.19 V, which the skewed corners at 125 C
miss. signoff/library.toml carries the stated swing as the levels of A and
Y, so signoff logic and arcs drive A at it and hold Y to it, and the swing
bench holds every corner to it (rows swing_high and swing_low).

Load and speed
--------------

Sign-off re-simulates each arc with VPHI held high after its edge, which is
kinder than a sine. The full-sine bench (``benches/full_sine.tcl``) runs every
point of the Liberty tables under a continuous sine instead, and Y must reach
the stated swing by the time VPHI falls back through mid-swing, when P1 and N1
have closed. A is driven as an MQSERL driver at the stated swing leaves it
(at 0.65 or 1.13 V in H, following VPHIB down or VPHI up in E). At ss -40 C
the rising edge at a 400 MHz power clock is the limit: 13.5 fF passes and
14 fF fails in a sweep of 0.5 fF steps, so max_capacitance is 13 fF and the
load index of every table ends there. In CI the bench runs the grid and one
load of 14 fF, and the row full_sine_next_load requires 14 fF to miss the
swing at ss -40 C (by 3.2 mV in the runs above), so a change that moves the
limit by a whole femtofarad shows up. The largest passing loads at the other
CI corners are 23 fF (tt 27 C) and 28 fF (tt 125 C). Note that the nominal
20 fF load is beyond max_capacitance, because it fails at 400 MHz. At the
nominal 200 MHz it passes at every CI corner, and Y reaches 1.48 V at
ss -40 C (a one-off run of the full-sine bench at 1.48 ns and 20 fF). Higher
loads belong to a higher drive.

Depth rule
----------

All MQSERL cells on one power clock open together, but a stage starts to move
only once its input has moved. The chain bench (``benches/chain.tcl``) drives
eight zi_mq_inv_1 in series from an ideal source that changes at a VPHI
trough, and counts the leading stages that reach the stated swing by the
close of that E. At ss -40 C, the worst CI corner:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Load on each stage
     - 200 MHz
     - 400 MHz
   * - 5 fF
     - 4
     - 2
   * - 13 fF (max_capacitance)
     - 2
     - 1

These are the library's depth rule. A path of MQSERL cells that must settle in
one E has at most as many cells as the table gives for its clock and loads.
The bench rows chain_200, chain_400, chain_200_max and chain_400_max hold
every corner to these counts.

Timing
------

The Liberty in lib/ models the cell as a latch open while VPHI is high
(doc/characterisation.rst). The figures below are read from it at the 200 MHz
point, a VPHI and A slew of 1.48 ns, with A at 0.65 / 1.13 V. They come from
``make lib`` on the netlist of ``signoff extract``, and ``signoff run
signoff/zirad.toml`` re-simulates the delays, slews, constraints, capacitances
and leakage (arcs).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt_027C_1v80
     - ss_n40C_1v80
     - tt_125C_1v80
   * - VPHI to Y rise / fall, 6.5 fF (ns)
     - 1.44 / 1.03
     - 3.26 / 1.23
     - 1.13 / 0.99
   * - VPHI to Y rise / fall, 13 fF (ns)
     - 1.92 / 1.22
     - 5.20 / 1.49
     - 1.43 / 1.19
   * - A to Y rise / fall, 6.5 fF (ns)
     - 1.07 / 0.32
     - 3.02 / 0.66
     - 0.71 / 0.38
   * - setup of A rise / fall to VPHI falling (ns)
     - 1.02 / 1.60
     - 1.37 / 2.92
     - 1.03 / 1.16
   * - hold of A rise / fall to VPHI falling (ns)
     - -0.74 / -1.22
     - -0.96 / -1.87
     - -0.79 / -0.82
   * - capacitance of A / VPHI / VPHIB (fF)
     - 3.08 / 3.62 / 3.69
     - 2.85 / 3.76 / 3.56
     - 3.18 / 3.48 / 3.88

The delays are those of A held at the stated swing through the whole edge,
which is slower than behind a real driver, whose output follows the clock to
the rail while it is open. The full-sine bench and the depth rule cover the
real case.

While the cell is open with A held at the stated swing, the device on the far
side is partly on and draws a static current: 1.23 uW with A at 0.65 V and
0.26 uW with A at 1.13 V at tt 27 C, and up to 3.5 uW at tt 125 C. A closed
cell leaks under 0.1 nW. Behind a real driver A is at the rail while the cell
is open, so the energy bench below does not see this current.

Energy
------

Energy is the energy drawn from VPHI, VPHIB and VPWR less the energy returned
to them, over whole periods. The energy bench (``benches/energy.tcl``) drives
the cell from a second zi_mq_inv_1 with the square data of the inverter chain
of Performance Analysis of Modified QSERL Circuit (Section 3.1), two
power-clock periods a value, and counts only the sources of the cell under
test. It runs sky130_fd_sc_hd__inv_1 beside it in the same deck, driven by
another kit inverter from the same data, with its own 1.8 V VPWR. Both are the
extracted layouts from ``signoff extract``. Energy per data cycle (one rise
and one fall of Y) at the nominal point, 200 MHz power clock, 50 MHz data and
20 fF, from ``signoff run signoff/zirad.toml`` (bench energy):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt_027C_1v80
     - ss_n40C_1v80
     - tt_125C_1v80
   * - zi_mq_inv_1 (fJ)
     - 49.1
     - 52.1
     - 48.1
   * - sky130_fd_sc_hd__inv_1 (fJ)
     - 71.5
     - 71.6
     - 71.7
   * - Ratio
     - 0.69
     - 0.73
     - 0.67

The kit's inverter draws C V^2 = 64.8 fJ for the load and about 5.3 fJ of its
own (the kit pair run with no load), 70.1 fJ against 71.5 fJ in the bench.
Nearly all of our energy is drawn from VPHI. The paper reports a saving of
about 30 percent for its inverter up to 20 MHz and 20 fF, and we see 31
percent at 50 MHz and 44 percent at 20 MHz.

.. image:: zi_mq_inv_1_energy.png
   :alt: Energy per data cycle against data rate at 20 fF and against load at 50 MHz data, zi_mq_inv_1 and sky130_fd_sc_hd__inv_1, tt 27 C

The plot comes from ``make plots`` (gnuplot, from the energy bench at
tt 27 C). Our energy falls with the data rate, because a slower sine charges
the load more gently, while the kit's stays at about C V^2. Every load past
13 fF is beyond max_capacitance. With 70 fF (ss -40 C) and 100 fF (ss -40 C
and tt 27 C) Y no longer reaches its stated high, so those points are misses
and stay listed in signoff/pending. Their low energy comes from a swing that
was never completed, not from a saving.

In the Liberty, each output edge is charged on the arc from VPHI to Y, and a
period in which Y is evaluated again is charged on VPHI in that state of A.
The Liberty energy bench (``benches/liberty_energy.tcl``) runs the 1.48 ns row
of the tables under a continuous sine, A driven as by a real driver, and holds
every entry to within 10 percent (rows liberty_energy_least and
liberty_energy_greatest). At the three CI corners the entries agree within
0.4 percent. Energy at 1.48 ns from the Liberty:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt_027C_1v80
     - ss_n40C_1v80
     - tt_125C_1v80
   * - Y rise / fall on VPHI, 13 fF (fJ)
     - 14.4 / 13.6
     - 15.8 / 16.1
     - 13.5 / 12.4
   * - Y rise / fall on VPHI, 1 fF (fJ)
     - 2.4 / 1.0
     - 2.9 / 1.5
     - 2.2 / 0.8
   * - VPHI with Y unchanged, A low / high (fJ)
     - 1.13 / 1.18
     - 0.74 / 0.99
     - 1.64 / 1.44

VPHI's own table has no load axis, so it holds the value at the largest load,
and a period with Y unchanged is overstated at light loads (1.13 fJ in the
table against 0.27 fJ simulated at 1 fF, tt 27 C).
