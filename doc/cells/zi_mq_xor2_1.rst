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
   * - P1, M1 to M4
     - sky130_fd_pr__pfet_01v8_hvt
     - 0.84
     - 0.15
   * - M5 to M8, N1
     - sky130_fd_pr__nfet_01v8
     - 0.42
     - 0.15

The widths are the variant of least energy that passes the sizing study over
all fifteen corners (Sizing of the MQSERL cells, ``make sizing`` on this
change), at 54.18 fJ per data cycle as the mean over the corners. On the
schematic it settles with 8 mV to spare, holds the full sine at 7.5 fF by
1 mV and keeps the stated swing by 23 mV (the low at sf 125 C). The stage's
pull-up is three pfets in series and must bring Y up within the logic check's
5.4 ns at sf -40 C with A at the stated low, so it takes the widest pfet that
the band holds, 0.84 um. Its nfets are 0.42 um, because M6, with its gate at
0.65 V, fights that rise less than at 0.52 um. The complement inverters need
hvt pull-ups of 0.65 um to hold AN and BN high with their inputs at 0.65 V and
VPHI high at sf -40 C. Every pfet is hvt, because a standard stage pfet with
its gate at the stated high still conducts at fs 125 C.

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
     - 4.14 by 5.44 um
     - layout generator, LEF
   * - Area
     - 22.52 um2
     - signoff run signoff/zirad.toml on this change (lvs)
   * - Area of sky130_fd_sc_hd__xor2_1
     - 8.76 um2 (3.22 by 2.72 um)
     - the kit's LEF
   * - Wiring capacitance
     - 9.62 fF
     - signoff run signoff/zirad.toml on this change (pex)
   * - Stated swing, held low / held high
     - at most 0.65 V / at least 1.11 V
     - not met at 125 C with 1 fF or one receiver on Y (Swing)
   * - Input levels
     - 0.65 V / 1.11 V
     - the stated swing of the driving MQSERL cell
   * - max_capacitance
     - 7.5 fF
     - full-sine sweep at ss -40 C on this change

The area is 2.57 times that of the kit's XOR, above the goal of twice, and
stays listed in signoff/pending.

Swing
-----

The swing bench drives A and B from two zi_mq_inv_1 along a walk through every
change of input vector, at 4 to 400 MHz with 1 fF, 5 fF, 7.5 fF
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
     - 1.243
     - 4 MHz, one zi_mq_inv_1
     - 0.569
     - 4 MHz, 1 fF
   * - ss -40 C
     - 1.368
     - 4 MHz, 1 fF
     - 0.498
     - 4 MHz, 1 fF
   * - tt 125 C
     - 1.133
     - 4 MHz, one zi_mq_inv_1
     - 0.605
     - 4 MHz, 1 fF
   * - ff 125 C
     - 1.083
     - 4 MHz, one zi_mq_inv_1
     - 0.644
     - 4 MHz, 1 fF
   * - fs 125 C
     - 1.067
     - 4 MHz, one zi_mq_inv_1
     - 0.530
     - 4 MHz, 1 fF
   * - sf 125 C
     - 1.204
     - 4 MHz, 1 fF
     - 0.674
     - 4 MHz, 1 fF

With 5 fF up to max_capacitance the XOR keeps the stated swing at every
corner, by 9 mV on the high (fs 125 C). With one receiver the high falls to
1.067 V at fs 125 C and 1.083 V at ff 125 C, and with 1 fF the low reaches
0.674 V at sf 125 C, so rows swing_xor2_high and swing_xor2_low miss at those
corners and are listed in signoff/pending. At the CI corners the least margins are 23 mV on
the high and 45 mV on the low, both at tt 125 C.

With 20 fF, which is beyond max_capacitance, Y falls short of the stated high
at 400 MHz at five corners. At ss -40 C it holds only 0.765 V, so the row
swing_xor2_high misses in CI as well. Held high with 20 fF at 400 MHz where
it misses, from the same runs:

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - Corner
     - Held high (V)
   * - ss -40 C
     - 0.765
   * - sf -40 C
     - 0.799
   * - ss 27 C
     - 0.977
   * - sf 27 C
     - 1.070
   * - tt -40 C
     - 1.107

The greatest low with 20 fF is 0.595 V (sf 125 C).

Mismatch
--------

The mismatch bench (``make mismatch``) runs the swing bench's 4 MHz, 5 fF
case on 30 samples (seeds 1 to 30), with the XOR and its two zi_mq_inv_1
drivers all varied under the PDK's mismatch models, at the two corners that
set the stated swing. Held levels in volts from ``make mismatch`` on this
change:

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
     - 0.640
     - 0.640
     - 0.026
     - 0.696 (seed 25)
     - 8 of 30 above 0.65 V
   * - fs 125 C
     - high
     - 1.119
     - 1.118
     - 0.007
     - 1.106 (seed 25)
     - 3 of 30 below 1.11 V

The stated swing covers neither level of the XOR under mismatch. At sf 125 C
eight samples hold a low above 0.65 V, up to 0.696 V, and at fs 125 C three
samples hold a high below 1.11 V, down to 1.106 V. This stays open as finding
R4-5 of the design review and row release1:swing:mismatch of signoff/pending.

Logic at the skewed corners
---------------------------

``make corners`` runs sign-off's logic check at all fifteen corners, with VPHI
held high or low, the inputs at the stated 0.65 / 1.11 V, each state held
6 ns and Y read 5.4 ns into it. With the complement pull-ups first drawn at
0.42 um, the XOR failed it at sf -40 C and sf 27 C. With A and B at 0.65 V
and VPHI high, AN and BN reached only 0.5 to 0.6 V and Y stayed near 1.75 V
where the function gives 0. The sizing study now checks that case and the
check's settling time at every corner. At the present sizes the XOR passes
logic at all fifteen corners in ``make corners`` on this change. Each of its
fifteen items there compares Y with the Verilog model at one corner, and all
96 steps agree in every one. In ``signoff run signoff/zirad.toml`` on this
change it also agrees with the Liberty and the Verilog model at the three CI
corners (51 steps each).

Load and speed
--------------

The full-sine bench runs every point of the Liberty tables under a continuous
sine, from the slowest input state of each edge (B falling with A high for the
rise, B falling with A low for the fall). At ss -40 C the rise at a 400 MHz
power clock is the limit. The sweep
``tclsh benches/full_sine.tcl -sweep -cell zi_mq_xor2_1 -corner ss_n40C_1v80``,
run on this change at the stated 0.65 / 1.11 V in steps of 0.5 fF, finds
7.5 fF the largest load that passes, so max_capacitance stays 7.5 fF. The CI
row full_sine_xor2_next_load requires 8.5 fF to miss the swing at ss -40 C,
and in ``signoff run signoff/zirad.toml`` on this change it misses 1.11 V by
59 mV. Over the grid the least margins in that run are 34 mV on the rise
(ss -40 C, 0.74 ns, 7.5 fF) and 86 mV on the fall (tt 125 C, 73.8 ns, 1 fF).
A run with ``-walk``, which takes every change of vector instead of the
slowest states, agrees with them within 0.2 mV at ss -40 C and tt 27 C on
this change. In ``make corners`` on this change the grid holds at all fifteen
corners, with least margins of 34 mV on the rise (ss -40 C) and 24 mV on the
fall (sf 125 C, 73.8 ns, 1 fF). Only ss -40 C was swept for the largest load.
The stage's series pull-up, the second stage and 9.6 fF of wiring make the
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
margin is 0.20 V (sf 125 C).

Timing
------

Figures from the committed Liberty of this change at a VPHI and input slew of
1.48 ns, with A and B at 0.65 / 1.11 V, from ``make lib``. Every arcs item of
the XOR passes in ``signoff run signoff/zirad.toml`` on this change but the
eight setups at tt 27 C and ss -40 C, which sign-off tries with 1 fF on Y
only. The setups are taken with 7.5 fF (max_capacitance) on Y, as for the
inverter, and with 1 fF the setup of A falling at tt 27 C is 1.76 ns against
the 2.79 ns below (liberty_timing bench on this change).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt_027C_1v80
     - ss_n40C_1v80
     - tt_125C_1v80
   * - VPHI to Y rise / fall, 3.75 fF (ns)
     - 1.41 / 1.33
     - 3.30 / 2.59
     - 1.15 / 1.20
   * - VPHI to Y rise / fall, 7.5 fF (ns)
     - 1.74 / 1.44
     - 4.77 / 2.71
     - 1.30 / 1.41
   * - A to Y rise / fall, 3.75 fF (ns)
     - 0.97 / 0.97
     - 2.97 / 2.29
     - 0.54 / 0.74
   * - B to Y rise / fall, 3.75 fF (ns)
     - 1.00 / 0.97
     - 3.09 / 2.32
     - 0.59 / 0.74
   * - setup of A rise / fall to VPHI falling, 7.5 fF (ns)
     - 2.38 / 2.79
     - 5.67 / 5.76
     - 2.07 / 1.88
   * - hold of A rise / fall to VPHI falling (ns)
     - -0.98 / -1.27
     - -1.23 / -2.24
     - -1.04 / -0.74
   * - capacitance of A / B / VPHI / VPHIB (fF)
     - 6.12 / 6.38 / 11.33 / 10.81
     - 5.67 / 5.92 / 10.89 / 10.55
     - 6.25 / 6.54 / 10.38 / 8.77

Each input drives three gates (its complement inverter and two devices of the
stage), which is why A and B load a driver twice as much as the inputs of the
NAND. The falls are slower than in the NAND, because the stage waits for the
complements. With the inputs at the stated swing and VPHI high, the
partly-on devices of three stages draw 0.98 to 2.66 uW at tt 27 C and up to
12.0 uW at tt 125 C. A closed cell leaks about 0.04 nW at tt 27 C.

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
     - 48.5
     - 48.4
     - 49.4
   * - sky130_fd_sc_hd__xor2_1 (fJ)
     - 64.4
     - 63.8
     - 65.6
   * - Ratio
     - 0.75
     - 0.76
     - 0.75

With the strings, Y rises and falls once every three bits, so the load alone
takes two thirds of C V^2 (43.2 fJ) per data cycle from the kit cell. The kit's
XOR adds about 21 fJ for its inner nodes, which move with A and B whether Y
moves or not. Ours pays for the same thing in its complement inverters and in
the wrong-way start of the stage.

Table 1 of Performance Analysis of Modified QSERL Circuit gives 19.52 fJ for
its MQSERL XOR against 31.6 fJ for CMOS, a ratio of 0.62. Ours is 1.22 to 1.23
times that, a listed miss (row energy_xor2_paper), and over the fifteen
corners of ``make corners`` on this change it runs from 1.18 (ff 27 C) to
1.23 (ss 27 C). The paper's XOR takes its complements from outside the cell
and does not count them.

Every load past 7.5 fF is beyond max_capacitance. With 50 fF and more at
ss -40 C, 70 fF and more at tt 27 C, 100 fF at tt 125 C, and 100 MHz data with
20 fF at ss -40 C, Y no longer reaches the stated 1.11 V (0.91 V at 50 fF and
1.01 V at 100 MHz data, ss -40 C), and those points stay listed in
signoff/pending. In ``make corners`` on this change 100 MHz data with 20 fF
misses at 2 of the 15 corners, 50 fF at 3, 70 fF at 9 and 100 fF at all 15.

The Liberty energy bench (``benches/liberty_energy.tcl -cell zi_mq_xor2_1``)
runs one copy of the XOR for each of its four transition pairs and each load
of the 1.48 ns row under a continuous sine, and holds every entry to within
10 percent of the worst simulated arc. In ``signoff run signoff/zirad.toml``
on this change the entries agree within 0.4 percent at the three CI corners
(least ratio 0.998 at tt 125 C, greatest 1.003 at ss -40 C).
