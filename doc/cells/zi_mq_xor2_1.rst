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
     - middle met1 rail, 1.8 V DC, biases the n-well only
   * - VGND
     - ground
     - both outer met1 rails, joined by the level above

B and Y each reach two free met1 tracks, fewer than A's four, because the
stage's wiring takes the rest (doc/template.rst).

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
     - 0.42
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
     - 0.52
     - 0.15

The widths come from the sizing study (doc/sizing_study.rst). The stage's
pull-up is three pfets in series, so it takes the widest pfet that the band
holds. The complement inverters drive only the stage's gates and are drawn at
the least width.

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
stages against the depth rule of zi_mq_inv_1, which allows four stages with
5 fF each at 200 MHz and two at 400 MHz (ss -40 C). At 400 MHz an XOR
therefore fills a whole E on its own.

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
     - signoff run signoff/zirad.toml (lvs)
   * - Area of sky130_fd_sc_hd__xor2_1
     - 8.76 um2 (3.22 by 2.72 um)
     - the kit's LEF
   * - Wiring capacitance
     - 9.61 fF
     - signoff run signoff/zirad.toml (pex)
   * - Stated swing, held low / held high
     - at most 0.65 V / at least 1.13 V
     - swing bench, CI corners (make-corners misses listed in signoff/pending)
   * - Input levels
     - 0.65 V / 1.13 V
     - the stated swing of the driving MQSERL cell
   * - max_capacitance
     - 7.5 fF
     - ``make max-capacitance CELL=zi_mq_xor2_1``, full-sine bench at ss -40 C

The area is 2.57 times that of the kit's XOR, above the goal of twice, and
stays listed in signoff/pending.

Swing
-----

The swing bench drives A and B from two zi_mq_inv_1 along a walk through every
input vector and every transition of Y, at 4 to 400 MHz with 5 fF, 7.5 fF
(max_capacitance) and 20 fF on Y. Held levels in volts over the loads up to
max_capacitance, from ``signoff run signoff/zirad.toml`` (bench swing_xor2):

.. list-table::
   :header-rows: 1
   :widths: 30 17 17 36

   * - Corner
     - Held high
     - Held low
     - Set by
   * - tt 27 C
     - 1.291
     - 0.538
     - 4 MHz, 5 fF
   * - ss -40 C
     - 1.407
     - 0.488
     - 4 MHz, 5 fF
   * - tt 125 C
     - 1.186
     - 0.571
     - 4 MHz, 5 fF

With 20 fF at 400 MHz, beyond max_capacitance, Y holds only 0.74 V high at
ss -40 C, so the row swing_xor2_high misses there and stays listed.

At all fifteen corners (``tclsh benches/swing.tcl -cell zi_mq_xor2_1 -corner
CORNER``) the low stays under 0.65 V, at most 0.629 V (sf 125 C). Within
max_capacitance the high misses by 10 mV at fs 125 C (1.120 V at 4 MHz and
5 fF) and is at least 1.137 V elsewhere. With 20 fF at 400 MHz it also falls
short at tt -40 C, ss 27 C, sf -40 C and sf 27 C. These misses are listed in
signoff/pending.

Logic at the skewed corners
---------------------------

``make corners`` runs sign-off's logic check at all fifteen corners, with VPHI
held high or low and the inputs at the stated 0.65 / 1.13 V. At sf -40 C and
sf 27 C the XOR fails it. With A and B at 0.65 V and VPHI high, the complement
inverters give AN and BN of only 0.5 to 0.6 V, because their 0.42 um hvt
pfets, each in series with its switch, lose against a slow nfet that 0.65 V
already turns on. The stage then sees no valid complement and Y stays at
1.79 V where the function gives 0. The sizing study ran the CI corners alone,
where the least complement passed. Under a sine the drivers take a 0 towards
VPHIB while the cell is open, so the swing bench passes at these corners, but
the cell is not signed off there. The cure is a stronger complement pull-up.
A DC operating point of one complement inverter of the schematic at sf -40 C,
with 0.65 V in and VPHI at 1.8 V, gives AN = 0.58 V with the drawn 0.42 um hvt
pfets, 1.31 V with 0.84 um hvt pfets (the sizes of zi_mq_inv_1) and 1.39 V
with 0.42 um standard-threshold pfets. The lower pfet band of the layout does
not yet hold either change, so the miss is listed in signoff/pending.

Load and speed
--------------

At ss -40 C the rise at a 400 MHz power clock is the limit of the full-sine
bench: 7.5 fF passes and 8 fF fails, so max_capacitance is 7.5 fF. The CI row
full_sine_xor2_next_load requires 8.5 fF to miss the swing at ss -40 C. The
largest passing loads at the other CI corners are 13.5 fF (tt 27 C) and
17 fF (tt 125 C). The stage's series pull-up, the second stage and 9.6 fF of
wiring make the XOR the weakest of the three cells.

Vectors
-------

The vectors bench runs the strings of Figure 6 of the paper, A = 110110...
and B = 100100..., behind zi_mq_inv_1 drivers at max_capacitance. The
expected output, 010010..., comes from the function of the cell. Every bit
holds its value at 200/50 MHz and at 400/100 MHz at every CI corner, with a
least margin of 0.25 V beyond the stated swing (tt 125 C, 200 MHz).

Timing
------

Figures from the Liberty in lib/ at a VPHI and input slew of 1.48 ns, with A
and B at 0.65 / 1.13 V, from ``make lib``:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt_027C_1v80
     - ss_n40C_1v80
     - tt_125C_1v80
   * - VPHI to Y rise / fall, 3.75 fF (ns)
     - 1.44 / 1.55
     - 3.45 / 3.32
     - 1.16 / 1.27
   * - VPHI to Y rise / fall, 7.5 fF (ns)
     - 1.78 / 1.61
     - 4.90 / 3.46
     - 1.31 / 1.33
   * - A to Y rise / fall, 3.75 fF (ns)
     - 1.02 / 1.26
     - 3.06 / 3.03
     - 0.64 / 1.05
   * - B to Y rise / fall, 3.75 fF (ns)
     - 1.07 / 1.27
     - 3.26 / 3.07
     - 0.69 / 1.05
   * - setup of A rise / fall to VPHI falling (ns)
     - 1.30 / 2.08
     - 3.28 / 3.97
     - 1.26 / 1.75
   * - hold of A rise / fall to VPHI falling (ns)
     - -0.88 / -1.33
     - -1.04 / -2.35
     - -0.93 / -0.80
   * - capacitance of A / B / VPHI / VPHIB (fF)
     - 5.92 / 6.14 / 10.65 / 10.78
     - 5.53 / 5.75 / 10.44 / 10.35
     - 6.01 / 6.26 / 11.32 / 8.72

Each input drives three gates (its complement inverter and two devices of the
stage), which is why A and B load a driver twice as much as the inputs of the
NAND. The falls are slower than in the NAND, because the stage waits for the
complements. With the inputs at the stated swing and VPHI high, the
partly-on devices of three stages draw 0.5 to 2.8 uW at tt 125 C. A closed cell
leaks about 0.05 nW.

Energy
------

The energy bench runs the paper's strings behind zi_mq_inv_1 drivers, two
power-clock periods a bit, and sky130_fd_sc_hd__xor2_1 beside it behind kit
inverters. Energy per data cycle at 200 MHz power clock, 50 MHz data and
20 fF, from ``signoff run signoff/zirad.toml`` (bench energy_xor2):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt_027C_1v80
     - ss_n40C_1v80
     - tt_125C_1v80
   * - zi_mq_xor2_1 (fJ)
     - 48.8
     - 48.8
     - 49.9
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
its MQSERL XOR against 31.6 fJ for CMOS, a ratio of 0.62. Ours is 1.23 to 1.24
times that, a listed miss (row energy_xor2_paper). The paper's XOR takes its
complements from outside the cell and does not count them.

Every load past 7.5 fF is beyond max_capacitance. With 50 fF and more at
ss -40 C, 70 fF and more at tt 27 C, 100 fF at tt 125 C, and 100 MHz data with
20 fF at ss -40 C, Y no longer reaches its stated high, and those points stay
listed in signoff/pending.

The Liberty energy bench (``benches/liberty_energy.tcl -cell zi_mq_xor2_1``)
runs one copy of the XOR for each of its four transition pairs and each load
of the 1.48 ns row under a continuous sine, and holds every entry to within
10 percent of the worst simulated arc. In ``signoff run signoff/zirad.toml``
the entries agree within 0.2 percent at the three CI corners (least ratio
0.998, greatest 1.001).
