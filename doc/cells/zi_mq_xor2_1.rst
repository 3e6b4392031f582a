zi_mq_xor2_1
============

MQSERL two-input XOR, Y = A ^ B, evaluated while VPHI is high and held while
it is low. It follows Figure 6 of Performance Analysis of Modified QSERL
Circuit (Section 3.4), which needs the complements of both inputs. Here they
are made inside the cell by two MQSERL inverters, so the ports are A and B
alone and the cell is two MQSERL stages deep. The XOR stage pulls Y up through
P1, then M1 (A) or M2 (B), then M3 (AN) or M4 (BN), and pulls it down through
M6 (A) and M8 (B) in series or M5 (AN) and M7 (BN) in series, then N1.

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
     - li1 stripe at x = 0.23 um, y 0.36 to 4.15 um
   * - B
     - input
     - li1 stripe at x = 3.45 um, y 0.36 to 1.275 um
   * - Y
     - output
     - li1 stripe at x = 2.07 um, y 3.34 to 5.08 um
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

B and Y each reach two free met1 tracks, fewer than A's four, because the
stage's wiring takes the rest (Cell template).

Devices
-------

.. list-table::
   :header-rows: 1
   :widths: 30 40 15 15

   * - Device
     - Model
     - W (um)
     - L (um)
   * - PA1, MPA, PB1, MPB (complements)
     - sky130_fd_pr__pfet_01v8_hvt
     - 0.65
     - 0.15
   * - MNA, NA1, MNB, NB1 (complements)
     - sky130_fd_pr__nfet_01v8
     - 0.42
     - 0.15
   * - P1, P1B
     - sky130_fd_pr__pfet_01v8_hvt
     - 0.84
     - 0.22
   * - M1 to M4
     - sky130_fd_pr__pfet_01v8_hvt
     - 0.84
     - 0.15
   * - M5 to M8
     - sky130_fd_pr__nfet_01v8
     - 0.42
     - 0.15
   * - N1
     - sky130_fd_pr__nfet_01v8
     - 0.63
     - 0.15

The complement inverters and the stage's data devices M1 to M8 keep the sizes
that the sizing study (``benches/sizing.tcl``) chose, with every pfet hvt.
With a 4 MHz power clock at 125 C and only 1 fF or one zi_mq_inv_1 on Y, the
clocks and the next data edge coupled into the lightly loaded Y of the cell as
first drawn and moved its held levels outside the stated swing. The stage's
charging switch is therefore two fingers, P1 and P1B, whose 0.22 um channel
raises the hvt pfet's threshold and keeps the stage's node p higher while Y
is held, and N1 is 0.63 um instead of 0.42 um. These clock devices were sized
with the swing, full-sine and chain benches over all fifteen corners on the
extracted netlist with the devices edited in, before the layout was drawn,
because the sizing study offers neither a second clock finger nor a longer
clock pfet. Unlike the inverter and the NAND, the XOR has no load capacitor.

Function
--------

.. list-table::
   :header-rows: 1
   :widths: 15 15 15 55

   * - A
     - B
     - Y
     - Notes
   * - 0
     - 0
     - 0
     - evaluated in E, held in H
   * - 0
     - 1
     - 1
     -
   * - 1
     - 0
     - 1
     -
   * - 1
     - 1
     - 0
     -

The complements settle only after the inverters inside the cell have moved,
and until then the stage sees A and AN (or B and BN) at the same value, so Y
can start towards the wrong rail before it turns. The cell counts as two
stages against the depth rule of zi_mq_inv_1. In ``signoff run
signoff/zirad.toml`` on this change (bench chain) that rule allows four
stages at 200 MHz and two at 400 MHz when each stage's output net holds 5 fF
in all, the next input included (ss -40 C). At 400 MHz an
XOR therefore fills a whole E on its own.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

   * - Figure
     - Value
     - Run
   * - Size
     - 4.60 by 5.44 um
     - layout generator, LEF
   * - Area
     - 25.02 um2
     - signoff run signoff/zirad.toml on this change (lvs)
   * - Area of sky130_fd_sc_hd__xor2_1
     - 8.76 um2 (3.22 by 2.72 um)
     - the kit's LEF
   * - Wiring capacitance
     - 10.06 fF
     - signoff run signoff/zirad.toml on this change (pex)
   * - Stated swing, held low / held high
     - at most 0.65 V / at least 1.11 V
     - met at every corner up to max_capacitance and with one receiver (Swing)
   * - Input levels
     - 0.65 V / 1.11 V
     - the stated swing of the driving MQSERL cell
   * - max_capacitance
     - 9 fF
     - full-sine sweep at ss -40 C on this change

The area is 2.86 times that of the kit's XOR, above the goal of twice, and
stays listed in signoff/pending.

Swing
-----

The swing bench drives A and B from two zi_mq_inv_1 along a walk through every
change of input vector, at 4 to 400 MHz with 1 fF, 5 fF, 9 fF
(max_capacitance) and 20 fF on Y, and with one zi_mq_inv_1 on Y that drives
5 fF itself. Held levels in volts, the worst over the loads up to
max_capacitance and the receiver, from ``tclsh benches/swing.tcl -cell
zi_mq_xor2_1 -corner CORNER`` at all fifteen corners on this change:

.. list-table::
   :header-rows: 1
   :widths: 16 12 24 12 24

   * - Corner
     - Held high
     - Set by
     - Held low
     - Set by
   * - tt 27 C
     - 1.294
     - 4 MHz, 1 fF
     - 0.545
     - 4 MHz, 1 fF
   * - ss -40 C
     - 1.402
     - 4 MHz, 1 fF
     - 0.494
     - 4 MHz, 1 fF
   * - tt 125 C
     - 1.199
     - 4 MHz, 1 fF
     - 0.583
     - 4 MHz, 1 fF
   * - ff 125 C
     - 1.165
     - 4 MHz, 1 fF
     - 0.608
     - 4 MHz, 1 fF
   * - fs 125 C
     - 1.143
     - 4 MHz, one zi_mq_inv_1
     - 0.519
     - 4 MHz, 1 fF
   * - sf 125 C
     - 1.253
     - 4 MHz, 1 fF
     - 0.637
     - 4 MHz, 1 fF

Up to max_capacitance and with one receiver on Y, the redrawn XOR keeps the
stated swing at all fifteen corners. The light loads still set both levels,
and the least margins are 33 mV on the high (fs 125 C, one zi_mq_inv_1 or
1 fF) and 13 mV on the low (sf 125 C, 1 fF). The light-load misses of the
cell before this change (commit 599d6a8), a high of 1.067 V at fs 125 C and
a low of 0.674 V at sf 125 C, are gone, so row swing_xor2_low now holds in ``make corners``
as well as in CI. At the CI corners the least margins are 89 mV on the high
and 67 mV on the low, both at tt 125 C.

With 20 fF, which is beyond max_capacitance, Y falls short of the stated high
at 400 MHz at three corners. At ss -40 C it holds only 0.842 V, so the row
swing_xor2_high misses in CI and stays listed in signoff/pending. Held high
with 20 fF at 400 MHz where it misses, from the same runs:

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - Corner
     - Held high (V)
   * - ss -40 C
     - 0.842
   * - sf -40 C
     - 0.881
   * - ss 27 C
     - 1.082

At sf 27 C (1.174 V) and tt -40 C (1.221 V), where the cell before this
change also missed, it now holds. The greatest low with 20 fF is 0.588 V
(sf 125 C).

Mismatch
--------

The mismatch bench (``benches/mismatch.tcl``, ``make mismatch``) runs the
swing bench's case of a 4 MHz power clock and 5 fF on 30 samples (seeds 1 to
30), with the XOR and its two zi_mq_inv_1 drivers all varied under the PDK's mismatch models, at the two corners that set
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
     - 0.619
     - 0.616
     - 0.016
     - 0.642 (seed 24)
     - none above 0.65 V
   * - fs 125 C
     - high
     - 1.180
     - 1.180
     - 0.004
     - 1.173 (seed 3)
     - none below 1.11 V

Every sample holds the stated swing at 5 fF. The bench has not been run with
1 fF or one receiver on Y, where the corner margins are smallest, so the
stated swing is not yet shown to cover mismatch at light load
(signoff/pending). Before this change (commit 599d6a8) the same bench
held lows above 0.65 V in 8 of 30 samples and highs below 1.11 V in 3.

Load and speed
--------------

The full-sine bench runs every point of the Liberty tables under a continuous
sine, from the slowest input state of each edge (B falling with A high for the
rise, B falling with A low for the fall). At ss -40 C the rise at a 400 MHz
power clock is the limit. The sweep
``tclsh benches/full_sine.tcl -sweep -cell zi_mq_xor2_1 -corner ss_n40C_1v80``,
run on this change at the stated 0.65 / 1.11 V in steps of 0.5 fF, finds
9 fF the largest load that passes and 9.5 fF failing, so max_capacitance
rises from 7.5 fF to 9 fF. The Liberty load index is 1 fF and four equal
steps up to it (2.25, 4.5, 6.75 and 9 fF). The CI row
full_sine_xor2_next_load requires 10 fF to miss the swing at ss -40 C, and in
``signoff run signoff/zirad.toml`` on this change it misses 1.11 V by 41 mV.
Over the grid the least margins in that run are 40 mV on the rise (ss -40 C,
0.74 ns, 9 fF) and 74 mV on the fall (tt 125 C, 73.8 ns, 1 fF). A run with
``-walk``, which takes every change of vector instead of the slowest states,
agreed with the slowest states within 0.2 mV at ss -40 C and tt 27 C on the
cell before this change (commit 599d6a8). It has not been re-run on this
change. In ``make corners`` on this change the grid holds at all fifteen
corners, with least margins of 40 mV on the rise (ss -40 C) and 26 mV on the
fall (sf 125 C, 73.8 ns, 1 fF). Only ss -40 C was swept for the largest load.
The stage's series pull-up, the second stage and 10.1 fF of wiring make the
XOR the weakest of the three cells.

Vectors
-------

The vectors bench runs the strings of Figure 6 of the paper, A = 110110...
and B = 100100..., behind zi_mq_inv_1 drivers at max_capacitance. The
expected output, 010010..., comes from the function of the cell. In ``signoff
run signoff/zirad.toml`` on this change every bit holds its value at
200/50 MHz and at 400/100 MHz at every CI corner, with a least margin of
0.27 V beyond the stated swing (tt 125 C, 200 MHz). In ``make corners`` on
this change no bit is wrong at any of the fifteen corners, and the least
margin is 0.22 V (sf 125 C).

Timing
------

Figures from the committed Liberty of this change at a VPHI and input slew of
1.48 ns, with A and B at 0.65 / 1.11 V, from ``make lib``. Every arcs item of
the XOR passes in ``signoff run signoff/zirad.toml`` on this change but the
eight setups at tt 27 C and ss -40 C, which sign-off tries with 1 fF on Y
only. The setups are taken with 9 fF (max_capacitance) on Y, as for the
inverter, and with 1 fF the setup of A falling at tt 27 C is 1.76 ns against
the 2.87 ns below (liberty_timing bench on this change).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt_027C_1v80
     - ss_n40C_1v80
     - tt_125C_1v80
   * - VPHI to Y rise / fall, 4.5 fF (ns)
     - 1.42 / 1.33
     - 3.32 / 2.59
     - 1.16 / 1.22
   * - VPHI to Y rise / fall, 9 fF (ns)
     - 1.74 / 1.49
     - 4.86 / 2.72
     - 1.31 / 1.46
   * - A to Y rise / fall, 4.5 fF (ns)
     - 0.99 / 0.97
     - 3.11 / 2.30
     - 0.54 / 0.74
   * - B to Y rise / fall, 4.5 fF (ns)
     - 1.01 / 0.98
     - 3.22 / 2.32
     - 0.59 / 0.74
   * - setup of A rise / fall to VPHI falling, 9 fF (ns)
     - 2.47 / 2.87
     - 5.69 / 5.70
     - 2.13 / 1.92
   * - hold of A rise / fall to VPHI falling (ns)
     - -0.96 / -1.23
     - -1.21 / -2.23
     - -1.03 / -0.66
   * - capacitance of A / B / VPHI / VPHIB (fF)
     - 6.14 / 6.36 / 13.20 / 13.19
     - 5.68 / 5.90 / 12.61 / 12.74
     - 6.26 / 6.52 / 12.41 / 11.08

Each input drives three gates (its complement inverter and two devices of the
stage), which is why A and B load a driver twice as much as the inputs of the
NAND. At tt 27 C and ss -40 C the falls are slower than in the NAND, because
the stage waits for the complements. At tt 125 C the order turns, and the
XOR falls in 0.74 ns against 1.10 ns for the NAND at half of each cell's
max_capacitance. With the inputs at the stated swing and VPHI high, the
partly-on devices of three stages draw 0.98 to 2.67 uW at tt 27 C and up to
12.3 uW at tt 125 C. A closed cell leaks about 0.05 nW at tt 27 C.

Energy
------

The energy bench runs the paper's strings behind zi_mq_inv_1 drivers, two
power-clock periods a bit, and sky130_fd_sc_hd__xor2_1 beside it behind kit
inverters. Energy per data cycle at 200 MHz power clock, 50 MHz data and
20 fF, from ``signoff run signoff/zirad.toml`` on this change (bench
energy_xor2):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt_027C_1v80
     - ss_n40C_1v80
     - tt_125C_1v80
   * - zi_mq_xor2_1 (fJ)
     - 48.8
     - 49.2
     - 50.0
   * - sky130_fd_sc_hd__xor2_1 (fJ)
     - 64.4
     - 63.8
     - 65.6
   * - Ratio
     - 0.76
     - 0.77
     - 0.76

With the strings, Y rises and falls once every three bits, so the load alone
takes two thirds of C V^2 (43.2 fJ) per data cycle from the kit cell. The kit's
XOR adds about 21 fJ for its inner nodes, which move with A and B whether Y
moves or not. Ours pays for the same thing in its complement inverters and in
the wrong-way start of the stage.

Table 1 of Performance Analysis of Modified QSERL Circuit gives 19.52 fJ for
its MQSERL XOR against 31.6 fJ for CMOS, a ratio of 0.62. Ours is 1.23 to 1.25
times that, a listed miss (row energy_xor2_paper), and over the fifteen
corners of ``make corners`` on this change it runs from 1.18 (ff -40 C) to
1.25 (ss 125 C). The paper's XOR takes its complements from outside the cell
and does not count them.

Every load past 9 fF is beyond max_capacitance. With 50 fF and more at
ss -40 C and with 100 fF at tt 27 C and tt 125 C, Y no longer reaches the
stated 1.11 V (1.04 V at 50 fF and 0.62 V at 100 fF, ss -40 C), and those
points stay listed in signoff/pending. With 70 fF it now holds 1.15 V at
tt 27 C. 100 MHz data with 20 fF, which missed at ss -40 C on the cell before
this change, now holds there with 29 mV to spare (1.14 V). In ``make
corners`` on this change that point holds at all fifteen corners, while
50 fF misses at 2 of them, 70 fF at 6 and 100 fF at 13.

The Liberty energy bench (``benches/liberty_energy.tcl -cell zi_mq_xor2_1``)
runs one copy of the XOR for each of its four transition pairs and each load
of the 1.48 ns row under a continuous sine, and holds every entry to within
10 percent of the worst simulated arc. In ``signoff run signoff/zirad.toml``
on this change the entries agree within 0.3 percent at the three CI corners,
with the least ratio (0.998) and the greatest (1.001) both at ss -40 C.
