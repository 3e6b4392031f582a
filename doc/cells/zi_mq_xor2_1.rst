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

The widths come from the first sizing study, which ran the CI corners alone.
The stage's pull-up is three pfets in series, so it takes the widest pfet that
the band holds. The complement inverters drive only the stage's gates and are
drawn at the least width, which fails the DC case of signoff logic at two
skewed corners (Logic at the skewed corners).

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
     - signoff run signoff/zirad.toml on this change (lvs)
   * - Area of sky130_fd_sc_hd__xor2_1
     - 8.76 um2 (3.22 by 2.72 um)
     - the kit's LEF
   * - Wiring capacitance
     - 9.61 fF
     - signoff run signoff/zirad.toml on this change (pex)
   * - Stated swing, held low / held high
     - at most 0.65 V / at least 1.11 V
     - swing bench on the three MQSERL cells, ``make corners``, fifteen corners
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
input vector and every transition of Y, at 4 to 400 MHz with 5 fF, 7.5 fF
(max_capacitance) and 20 fF on Y. Held levels in volts over the loads up to
max_capacitance, from ``signoff run signoff/zirad.toml`` on this change (bench
swing_xor2) at the CI corners and from ``make corners`` on this change at the
two corners that bound the envelope:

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
   * - fs 125 C (worst high of fifteen)
     - 1.120
     - 0.510
     - 4 MHz, 5 fF
   * - sf 125 C (worst low of fifteen)
     - 1.249
     - 0.629
     - 4 MHz, 5 fF

Within max_capacitance the XOR's high at fs 125 C is the least of the three
cells, so it sets the library's stated high of 1.11 V, with 10 mV to spare.
Its greatest low, 0.629 V at sf 125 C, is 21 mV under the stated low. At the
CI corners the least margins within max_capacitance are 76 mV on the high and
79 mV on the low, both at tt 125 C.

With 20 fF, which is beyond max_capacitance, Y falls short of the stated high
at 400 MHz. It holds only 0.742 V at ss -40 C, so the row swing_xor2_high
misses in CI and stays listed in signoff/pending. In ``make
corners`` on this change 20 fF falls short at four more corners, sf -40 C
(0.775 V), ss 27 C (0.961 V), sf 27 C (1.048 V) and tt -40 C (1.086 V). The
greatest low with 20 fF is 0.592 V (sf 125 C).

Mismatch
--------

The mismatch bench (``make mismatch``) runs the swing bench's 4 MHz, 5 fF
case on 30 samples (seeds 1 to 30), with the XOR and its two zi_mq_inv_1
drivers all varied under the PDK's mismatch models, at the two corners that
set the stated swing. Held levels in volts from ``make mismatch`` on the drawn
cell:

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
     - 0.629
     - 0.630
     - 0.021
     - 0.680 (seed 23)
     - 5 of 30 above 0.65 V
   * - fs 125 C
     - high
     - 1.120
     - 1.120
     - 0.005
     - 1.111 (seed 13)
     - none below 1.11 V

The stated swing does not cover the lows yet, because five samples hold a low
above 0.65 V. Every high stays above 1.11 V, but the least of them is within
1 mV of it, so the XOR has no mismatch margin on the high either. This stays
open as finding R4-5 of the design review and row release1:swing:mismatch of
signoff/pending.

Logic at the skewed corners
---------------------------

``make corners`` runs sign-off's logic check at all fifteen corners, with VPHI
held high or low and the inputs at the stated 0.65 / 1.11 V. In ``make
corners`` on this change the XOR fails it at sf -40 C, where 22 of 96 steps
differ and Y is at 1.751 V after 5.4 ns where the function gives 0, and at
sf 27 C, where 16 steps differ (0.961 V). It passes at the other thirteen
corners. With A and B at
0.65 V and VPHI high, the complement inverters give AN and BN of only 0.5 to
0.6 V, because their 0.42 um hvt pfets, each in series with its switch, lose
against a slow nfet that 0.65 V already turns on. The stage then sees no valid
complement and Y stays high. Under a sine the drivers take a 0 towards VPHIB
while the cell is open, so the swing bench passes at these corners, but the
cell is not signed off there.

The sizing study now runs all fifteen corners and checks this DC case for
every input vector (doc/sizing_study.rst). Standard-threshold complement
pull-ups of 0.55 um pass it, where hvt ones of 0.55 um still miss by 98 mV,
and the study picks them with a stage of 0.65 um hvt pfets and 0.42 um nfets.
They are not drawn yet. A trial build at the study's sizes still failed logic
at sf -40 C, this time on settling time, because the narrower hvt stage
brought Y only to 0.90 V within the 5.4 ns that the check holds each vector.
The trial also lowered the XOR's max_capacitance from 7.5 to 5 fF and, with
the inverter at its study sizes, the library's depth rule. The study must hold
the depth rule, max_capacitance and the check's settling time before the XOR
is redrawn, and until then the miss stays listed in signoff/pending.

Load and speed
--------------

At ss -40 C the rise at a 400 MHz power clock is the limit of the full-sine
bench. The sweep
``tclsh benches/full_sine.tcl -sweep -cell zi_mq_xor2_1 -corner ss_n40C_1v80``,
run on this change at the stated 0.65 / 1.11 V in steps of 0.5 fF, finds
7.5 fF the largest load that passes, so max_capacitance stays 7.5 fF. The CI
row full_sine_xor2_next_load requires 8.5 fF to miss the swing at ss -40 C,
and in ``signoff run signoff/zirad.toml`` on this change it misses 1.11 V by
54 mV. Over the grid the least margins in that run are 35 mV on the rise
(ss -40 C, 0.74 ns, 7.5 fF) and 77 mV on the fall (tt 125 C, 73.8 ns, 1 fF).
The other corners were not swept again, and the sweep at the former high of
1.13 V gave largest passing loads of 13.5 fF at tt 27 C and 17 fF at
tt 125 C. The stage's series pull-up, the second stage and 9.6 fF of wiring
make the XOR the weakest of the three cells.

Vectors
-------

The vectors bench runs the strings of Figure 6 of the paper, A = 110110...
and B = 100100..., behind zi_mq_inv_1 drivers at max_capacitance. The
expected output, 010010..., comes from the function of the cell. In ``signoff
run signoff/zirad.toml`` on this change every bit holds its value at
200/50 MHz and at 400/100 MHz at every CI corner, with a least margin of
0.25 V beyond the stated swing (tt 125 C, 200 MHz). In ``make corners`` on
this change no bit is wrong at any of the fifteen corners, and the least
margin is 0.20 V (sf 125 C).

Timing
------

Figures from the committed Liberty of this change at a VPHI and input slew of
1.48 ns, with A and B at 0.65 / 1.11 V, from ``make lib``:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt_027C_1v80
     - ss_n40C_1v80
     - tt_125C_1v80
   * - VPHI to Y rise / fall, 3.75 fF (ns)
     - 1.44 / 1.54
     - 3.43 / 3.32
     - 1.17 / 1.27
   * - VPHI to Y rise / fall, 7.5 fF (ns)
     - 1.77 / 1.61
     - 4.87 / 3.46
     - 1.32 / 1.32
   * - A to Y rise / fall, 3.75 fF (ns)
     - 1.00 / 1.24
     - 3.04 / 3.02
     - 0.60 / 1.03
   * - B to Y rise / fall, 3.75 fF (ns)
     - 1.05 / 1.25
     - 3.23 / 3.06
     - 0.65 / 1.03
   * - setup of A rise / fall to VPHI falling (ns)
     - 1.33 / 2.06
     - 3.32 / 3.95
     - 1.33 / 1.73
   * - hold of A rise / fall to VPHI falling (ns)
     - -0.91 / -1.30
     - -1.07 / -2.32
     - -0.96 / -0.76
   * - capacitance of A / B / VPHI / VPHIB (fF)
     - 6.01 / 6.22 / 10.65 / 10.72
     - 5.62 / 5.83 / 10.44 / 10.36
     - 6.10 / 6.33 / 11.23 / 8.58

Each input drives three gates (its complement inverter and two devices of the
stage), which is why A and B load a driver twice as much as the inputs of the
NAND. The falls are slower than in the NAND, because the stage waits for the
complements. With the inputs at the stated swing and VPHI high, the
partly-on devices of three stages draw 0.64 to 2.85 uW at tt 27 C and up to
8.6 uW at tt 125 C. A closed cell leaks about 0.05 nW at tt 27 C.

In ``signoff run signoff/zirad.toml`` on this change four arcs items of the
XOR fail, all on the slew of Y after VPHI rises at light loads, where the
table is slower than the re-simulation:

.. list-table::
   :header-rows: 1
   :widths: 22 12 16 10 14 14 12

   * - Corner
     - Edge
     - VPHI slew (ns)
     - Load (fF)
     - Table (ps)
     - ngspice (ps)
     - Over
   * - tt 27 C
     - rise
     - 2.95
     - 1
     - 4350
     - 2474
     - 76 %
   * - tt 125 C
     - rise
     - 0.74
     - 5.625
     - 1835
     - 1342
     - 37 %
   * - tt 125 C
     - rise
     - 2.95
     - 5.625
     - 3465
     - 2486
     - 39 %
   * - tt 125 C
     - fall
     - 14.8
     - 1
     - 8520
     - 7034
     - 21 %

Before this change, with the inputs at 1.13 V, every arcs item passed. The
rises start from A at 0 and B at 1 and the fall from both at 1. The cause is
not yet shown, so these items are listed in signoff/pending.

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
times that, a listed miss (row energy_xor2_paper), and over the fifteen
corners of ``make corners`` on this change it runs from 1.19 (ff -40 C) to
1.25 (ss 125 C). The paper's XOR takes its complements from outside the cell
and does not count them.

Every load past 7.5 fF is beyond max_capacitance. With 50 fF and more at
ss -40 C, 70 fF and more at tt 27 C, 100 fF at tt 125 C, and 100 MHz data with
20 fF at ss -40 C, Y no longer reaches the stated 1.11 V (0.94 V at 50 fF and
1.02 V at 100 MHz data, ss -40 C), and those points stay listed in
signoff/pending. In ``make corners`` on this change 100 MHz data with 20 fF
misses at 2 of the 15 corners, 50 fF at 3, 70 fF at 8 and 100 fF at all 15.

The Liberty energy bench (``benches/liberty_energy.tcl -cell zi_mq_xor2_1``)
runs one copy of the XOR for each of its four transition pairs and each load
of the 1.48 ns row under a continuous sine, and holds every entry to within
10 percent of the worst simulated arc. In ``signoff run signoff/zirad.toml``
on this change the entries agree within 0.3 percent at the three CI corners
(least ratio 0.997 at tt 125 C, greatest 1.002 at tt 27 C).
