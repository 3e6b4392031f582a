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
     - li1 stripe at x = 0.69 um, y 0.405 to 1.265 um
   * - Y
     - output
     - li1 stripe at x = 0.23 um, y 0.405 to 4.415 um
   * - VPHI
     - power clock
     - met1 track at y 3.91 um, LEF USE CLOCK
   * - VPHIB
     - power clock
     - met1 track at y 1.53 um, LEF USE CLOCK
   * - VPWR
     - supply
     - middle met1 rail, 1.8 V DC, biases the n-well only. VPWR must be up
       before, or together with, VPHI and VPHIB, because P1's p+ source on
       VPHI forward-biases into an unbiased n-well.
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
   * - P1B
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
     - 0.63
     - 0.15
   * - CY
     - sky130_fd_pr__nfet_01v8
     - 0.50
     - 1.00

P1 and P1B are two fingers of the charging switch. CY is a load capacitor on
Y, an nfet with its gate on Y and its drain, source and body on VGND. With a
4 MHz power clock at 125 C and only 1 fF or one zi_mq_inv_1 on Y, the clocks
and the next data edge coupled into the lightly loaded Y of the cell as first drawn
and moved its held levels outside the stated swing. CY holds Y against that
coupling, and the second P1 finger and the wider N1 make up the drive that CY
takes, which max_capacitance and the depth rule depend on. These sizes were
chosen with the swing, full-sine and chain benches over all fifteen corners,
run on the extracted netlist with the devices edited in before the layout was
drawn, and not by the sizing study (``benches/sizing.tcl``), which offers no
capacitor and no second clock finger.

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
     - signoff run signoff/zirad.toml on this change (lvs)
   * - Area of sky130_fd_sc_hd__inv_1
     - 3.75 um2 (1.38 by 2.72 um)
     - the kit's LEF
   * - Wiring capacitance
     - 3.76 fF
     - signoff run signoff/zirad.toml on this change (pex)
   * - Stated swing, held low / held high
     - at most 0.65 V / at least 1.11 V
     - met at all fifteen corners, make corners on this change (Swing)
   * - Input levels
     - 0.65 V / 1.11 V
     - the stated swing of the driving MQSERL cell
   * - max_capacitance
     - 17 fF
     - full-sine sweep at ss -40 C on this change
   * - Depth per E, 5 fF in all on each stage's output net
     - 4 at 200 MHz, 2 at 400 MHz
     - chain bench at ss -40 C, signoff run signoff/zirad.toml on this change
   * - Depth per E, 17 fF in all on each stage's output net
     - 2 at 200 MHz, 1 at 400 MHz
     - chain bench at ss -40 C, signoff run signoff/zirad.toml on this change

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
runs at 4, 10, 40, 100, 200 and 400 MHz with 1 fF, 5 fF, 17 fF
(max_capacitance) and 20 fF on Y, and with one more zi_mq_inv_1 on Y that
drives 5 fF itself. Held levels in volts, the worst over all five loads, from
``tclsh benches/swing.tcl -cell zi_mq_inv_1 -corner CORNER`` at all fifteen
corners in ``make corners`` on this change:

.. list-table::
   :header-rows: 1
   :widths: 16 12 24 12 24

   * - Corner
     - Held high
     - Set by
     - Held low
     - Set by
   * - tt 27 C
     - 1.284
     - 4 MHz, 1 fF
     - 0.540
     - 4 MHz, 1 fF
   * - ss -40 C
     - 1.400
     - 4 MHz, 1 fF
     - 0.493
     - 4 MHz, 1 fF
   * - tt 125 C
     - 1.177
     - 4 MHz, 1 fF
     - 0.575
     - 4 MHz, 1 fF
   * - ff 125 C
     - 1.129
     - 4 MHz, 1 fF
     - 0.597
     - 4 MHz, 1 fF
   * - fs 125 C
     - 1.114
     - 4 MHz, one zi_mq_inv_1
     - 0.516
     - 4 MHz, 1 fF
   * - sf 125 C
     - 1.233
     - 4 MHz, 1 fF
     - 0.625
     - 4 MHz, 1 fF

The slow end of the range always sets the envelope, because a slow sine keeps
P1 and N1 weakly on for longer as they close, and the lightest loads set it,
because the clocks and the data edges couple into a light Y through the
devices and the receiver's gate. CY now holds even the lightest Y inside the
stated swing at every corner. With 5 fF and more the inverter holds
0.614 / 1.136 V over the fifteen corners. With 1 fF the low reaches 0.625 V at
sf 125 C, 25 mV inside the stated low, and with one receiver the high falls
to 1.114 V at fs 125 C, 4 mV above the stated high, so rows swing_high and
swing_low are met at all fifteen corners. With 20 fF the worst over the
fifteen corners is 1.177 V high (fs 125 C) and 0.590 V low (sf 125 C).

The stated swing was set as the envelope of all three MQSERL cells over the
fifteen corners with 5 fF and max_capacitance, rounded outward to 10 mV, when
the bench walked only the changes that move Y, which gave 0.65 / 1.11 V. signoff/library.toml carries it as the levels of A
and Y, so signoff logic and arcs drive A at it and hold Y to it, and the
swing bench holds every corner to it (rows swing_high and swing_low). The
Liberty and Verilog in this repository were characterised at 0.65 / 1.11 V.

Mismatch
--------

The mismatch bench (``benches/mismatch.tcl``, ``make mismatch``) runs the
swing bench's case of a 4 MHz power clock and 5 fF on 30 samples (seeds 1 to
30), with the driver and the cell both varied under the PDK's mismatch models, at the two corners that set
the stated swing. Held levels in volts from ``make mismatch`` on this change:

.. list-table::
   :header-rows: 1
   :widths: 16 10 12 10 12 20 20

   * - Corner
     - Level
     - Nominal
     - Mean
     - Sigma
     - Extreme
     - Beyond the stated swing
   * - sf 125 C
     - low
     - 0.614
     - 0.610
     - 0.016
     - 0.644 (seed 13)
     - none above 0.65 V
   * - fs 125 C
     - high
     - 1.137
     - 1.136
     - 0.005
     - 1.124 (seed 6)
     - none below 1.11 V

Every sample holds the stated swing at 5 fF. The bench has not been run with
1 fF or one receiver on Y, where the corner margins are smallest, so the
stated swing is not yet shown to cover mismatch at light load
(signoff/pending). Before this change (commit 599d6a8) the same bench
held lows above 0.65 V in 9 of 30 samples.

Load and speed
--------------

Sign-off re-simulates each arc with VPHI held high after its edge, which is
kinder than a sine. The full-sine bench (``benches/full_sine.tcl``) runs every
point of the Liberty tables under a continuous sine instead, and Y must reach
the stated swing by the time VPHI falls back through mid-swing, when P1 and N1
have closed. A is driven as an MQSERL driver at the stated swing leaves it
(at 0.65 or 1.11 V in H, following VPHIB down or VPHI up in E). At ss -40 C
the rising edge at a 400 MHz power clock is the limit. The sweep ``tclsh
benches/full_sine.tcl -sweep -cell zi_mq_inv_1 -corner ss_n40C_1v80``, run on
this change at the stated 0.65 / 1.11 V in steps of 0.5 fF, passes 17 fF and
fails 17.5 fF, so max_capacitance is 17 fF. The load index of every table runs
1, 4.25, 8.5, 12.75 and 17 fF.

In CI the bench runs the grid and one load of 18 fF, and the row
full_sine_next_load requires 18 fF to miss the swing at ss -40 C, so that a
change that moves the limit by a whole femtofarad shows up. In ``signoff run
signoff/zirad.toml`` on this change 18 fF misses the stated high by 35 mV at
ss -40 C, and the row passes. Over the grid, the least margins in the same run
are 2 mV on the rise (ss -40 C, 0.74 ns, 17 fF) and 90 mV on the fall
(tt 125 C, 73.8 ns, 1 fF).

The other corners were not swept on this change. On the cells before this
change (commit 599d6a8), at the former high of 1.13 V, the sweep passed up to
23 fF at tt 27 C and 28 fF at tt 125 C. The nominal 20 fF load is beyond
max_capacitance, although the swing and energy benches, where A comes from a
real driver, hold the stated swing with 20 fF at 200 MHz at every one of the fifteen corners on this
change. Higher loads belong to a higher drive.

Vectors
-------

The vectors bench (``benches/vectors.tcl``) runs A = 100100... behind a
zi_mq_inv_1 driver with 17 fF (max_capacitance) on Y, at 200/50 MHz and
400/100 MHz, and checks each bit of Y against the function of the cell. In
``signoff run signoff/zirad.toml`` on this change no bit is wrong at the CI
corners, and the least margin beyond the stated swing is 0.29 V (tt 125 C,
200 MHz, a held low). In ``make corners`` on this change no bit is wrong at
any of the fifteen corners, and the least margin is 0.25 V (sf 125 C, 200 MHz,
a held low).

Depth rule
----------

All MQSERL cells on one power clock open together, but a stage starts to move
only once its input has moved. The chain bench (``benches/chain.tcl``) drives
eight zi_mq_inv_1 in series from an ideal rail-to-rail source that changes at
a VPHI trough, with 5 fF or 17 fF beside each next stage's input, and counts
the leading stages that reach the stated swing by the close of that E. At ss -40 C, the worst CI corner, in ``signoff run
signoff/zirad.toml`` on this change:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Load on each stage's output net, next input included
     - 200 MHz
     - 400 MHz
   * - 5 fF
     - 4
     - 2
   * - 17 fF (max_capacitance)
     - 2
     - 1

These are the library's depth rule. A path of MQSERL cells that must settle in
one E has at most as many cells as the table gives for its clock and for the
whole load on each stage's output net, the next cell's input included. For
example, 4 cells settle at 200 MHz when each stage's output net holds 5 fF in
all.
The bench rows chain_200, chain_400, chain_200_max and chain_400_max hold
every corner to these counts. In ``make corners`` on this change every one of
the fifteen corners meets them, and tt -40 C, sf -40 C, sf 27 C, ss 27 C and ss 125 C match ss -40 C exactly.
The same bench with ``-lead zi_mq_nand2_1`` starts the path with the NAND,
driven on A or B with the other input high, and row chain_nand2_400 holds it
to 2 cells at 400 MHz with 5 fF (zi_mq_nand2_1 datasheet).

Timing
------

The Liberty in lib/ models the cell as a latch open while VPHI is high
(Characterisation). The figures below are read from the committed
Liberty of this change at the 200 MHz point, a VPHI and A slew of 1.48 ns,
with A at 0.65 / 1.11 V. It comes from ``make lib`` on the netlist of
``signoff extract``, and ``signoff run signoff/zirad.toml`` re-simulates the
delays, slews, constraints, capacitances and leakage (arcs). On this change
every arcs item of the inverter passes but six. Four are setups, which
sign-off tries with 1 fF on Y only (see below). The other two are the VPHI to
Y rise transition with 1 fF at tt 125 C, where the table gives 945 ps at the
2.95 ns slew and 20.2 ns at the 73.8 ns slew, and sign-off's run from the
closed cell gives 865 ps and 165 ns. They came with CY, their cause is not
found yet, and they are listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt_027C_1v80
     - ss_n40C_1v80
     - tt_125C_1v80
   * - VPHI to Y rise / fall, 8.5 fF (ns)
     - 1.63 / 1.20
     - 4.24 / 1.47
     - 1.24 / 1.16
   * - VPHI to Y rise / fall, 17 fF (ns)
     - 2.16 / 1.41
     - 6.49 / 1.79
     - 1.56 / 1.38
   * - A to Y rise / fall, 8.5 fF (ns)
     - 1.26 / 0.56
     - 4.05 / 0.97
     - 0.82 / 0.61
   * - setup of A rise / fall to VPHI falling, 17 fF (ns)
     - 2.04 / 3.82
     - 2.88 / 5.22
     - 2.02 / 2.50
   * - hold of A rise / fall to VPHI falling (ns)
     - -0.94 / -1.33
     - -1.21 / -2.09
     - -0.98 / -0.95
   * - capacitance of A / VPHI / VPHIB (fF)
     - 2.89 / 6.11 / 6.64
     - 2.65 / 5.93 / 5.91
     - 2.98 / 5.56 / 8.86

Y is the cell's storage node, so A must pull the load to its new level
before VPHI closes the cell, and the setup grows with the load. Liberty's
setup tables have no load axis, so they hold the setup with 17 fF
(max_capacitance) on Y, and a lightly loaded cell can take A later. With 1 fF
the setup of A falling at tt 27 C is 1.98 ns, against the 3.82 ns above
(liberty_timing bench on this change). The
hold is the worse of 1 fF and 17 fF, which is 1 fF at this point. The
liberty_timing bench holds these setups to fresh searches at both loads.
Sign-off's arcs check tries each setup with 1 fF and expects the cell to fail
30 percent short of it, so it calls a setup at max_capacitance too much,
which stays listed in signoff/pending.

The delays are those of A held at the stated swing through the whole edge,
which is slower than behind a real driver, whose output follows the clock to
the rail while it is open. The full-sine bench and the depth rule cover the
real case.

While the cell is open with A held at the stated swing, the device on the far
side is partly on and draws a static current: 1.25 uW with A at 0.65 V and
0.36 uW with A at 1.11 V at tt 27 C, and up to 4.5 uW at tt 125 C. A closed
cell leaks about 0.02 nW at tt 27 C and 0.1 nW at tt 125 C. Behind a real
driver A is at the rail while the cell is open, so the energy bench below does
not see this current.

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
20 fF, from ``signoff run signoff/zirad.toml`` on this change (bench energy):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt_027C_1v80
     - ss_n40C_1v80
     - tt_125C_1v80
   * - zi_mq_inv_1 (fJ)
     - 58.2
     - 61.3
     - 57.1
   * - sky130_fd_sc_hd__inv_1 (fJ)
     - 71.5
     - 71.6
     - 71.7
   * - Ratio
     - 0.81
     - 0.86
     - 0.80

The kit's inverter draws C V^2 = 64.8 fJ for the load and about 5.3 fJ of its
own, 70.1 fJ against 71.5 fJ in the bench. The 5.3 fJ comes from the kit pair
run with no load on the cells before this change (commit 599d6a8), which did
not touch the kit's cells. Before this change nearly all of our energy was
drawn from VPHI. The bench does not split it by source, so that was not
checked again. The paper reports a saving of about 30 percent for its inverter
up to 20 MHz and 20 fF. With CY we save 19 percent at 50 MHz, less than the
paper, and 34 percent at 20 MHz (tt 27 C).

Our energy falls with the data rate, because a slower sine charges the load
more gently, while the kit's stays at about C V^2. At tt 27 C on this change
it runs from 24.1 fJ at 1 MHz data to 59.8 fJ at 100 MHz, against 70.7 to
71.7 fJ for the kit. The plot below was made by ``make plots`` (gnuplot, from
the energy bench at tt 27 C) on the cells before this change, at commit
599d6a8, and was not remade, so it shows the old cell.

.. image:: zi_mq_inv_1_energy.png
   :alt: Energy per data cycle against data rate at 20 fF and against load at 50 MHz data, zi_mq_inv_1 and sky130_fd_sc_hd__inv_1, tt 27 C, cells at commit 599d6a8

Every load past 17 fF is beyond max_capacitance. At ss -40 C Y now holds
1.26 V with 70 fF, which meets the stated high, but it reaches only 0.98 V
with 100 fF, so that point is a miss and stays listed in signoff/pending. With
100 fF at tt 27 C it holds 1.339 V, 229 mV above the stated high. In ``make
corners`` on this change 70 fF holds at all 15 corners, and 100 fF misses at
2 (ss -40 C, and sf -40 C with 1.02 V). The low energy of a missed point comes from a swing that was never
completed, not from a saving.

In the Liberty, each output edge is charged on the arc from VPHI to Y, and a
period in which Y is evaluated again is charged on VPHI in that state of A.
The Liberty energy bench (``benches/liberty_energy.tcl``) runs the 1.48 ns row
of the tables under a continuous sine, A driven as by a real driver, and holds
every entry to within 10 percent (rows liberty_energy_least and
liberty_energy_greatest). In ``signoff run signoff/zirad.toml`` on this change
the entries agree within 1.6 percent at the three CI corners (least ratio
0.994 at ss -40 C, greatest 1.016 at tt 125 C, both on the fall with 1 fF,
which draws under 1 fJ). Energy at 1.48 ns from the committed Liberty:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt_027C_1v80
     - ss_n40C_1v80
     - tt_125C_1v80
   * - Y rise / fall on VPHI, 17 fF (fJ)
     - 26.7 / 17.7
     - 27.8 / 20.7
     - 25.3 / 16.3
   * - Y rise / fall on VPHI, 1 fF (fJ)
     - 9.7 / 0.2
     - 11.2 / 0.7
     - 8.7 / 0.1
   * - VPHI with Y unchanged, A low / high (fJ)
     - 1.77 / 1.58
     - 1.49 / 1.29
     - 2.55 / 2.00

VPHI's own table has no load axis, so it holds the value at the largest load,
and a period with Y unchanged is overstated at light loads. At tt 27 C the
table now gives 1.77 fJ with A low. The light-load figure to set beside it,
0.27 fJ at 1 fF with A at the former high of 1.13 V, was simulated on the
cells before this change (commit 599d6a8, when the table gave 1.19 fJ) and
was not run again.
