zi_mq_nand2_1
=============

MQSERL two-input NAND, Y = !(A & B), evaluated while VPHI is high and held
while it is low. The parallel pull-ups MPA and MPB and the series pull-downs
MNA and MNB sit between the charging switch P1 (pfet, gate VPHIB, source VPHI)
and the discharging switch N1 (nfet, gate VPHI, source VPHIB), as in Figure 5
of Performance Analysis of Modified QSERL Circuit (Section 3.3). It works like
zi_mq_inv_1: both switches open as VPHI rises past about 1.2 V, Y charges from
VPHI or discharges into VPHIB, and Y holds its charge once they close.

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
   * - B
     - input
     - li1 stripe at x = 1.15 um, y 4.085 to 5.185 um
   * - Y
     - output
     - li1 stripe at x = 0.69 um, y 0.295 to 3.40 um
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
   :widths: 20 45 20 15

   * - Device
     - Model
     - W (um)
     - L (um)
   * - P1, MPA, MPB
     - sky130_fd_pr__pfet_01v8_hvt
     - 0.65
     - 0.15
   * - MNA, MNB, N1
     - sky130_fd_pr__nfet_01v8
     - 0.42
     - 0.15

The widths come from the sizing study (Sizing of the MQSERL cells), which
runs all fifteen corners at the stated 0.65 / 1.11 V and keeps these sizes.
In ``make sizing`` on this change, hvt pull-ups of 0.65 um and nfets of
0.42 um give the NAND the lowest energy per data cycle of the variants that
pass (41.97 fJ), with margins of 0.068 V on the logic check's settling time,
0.045 V on the full sine at its 9 fF of max_capacitance and 0.007 V on the
swing. Pull-ups of 0.55 um fail its DC case at sf -40 C, where Y with A at 0
and B at 1 stays 44 mV short of the stated high.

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
     - 1
     - evaluated while VPHI is above mid-swing (E), held while it is below (H)
   * - 0
     - 1
     - 1
     - pulled up through MPA alone, the slowest rise
   * - 1
     - 0
     - 1
     - pulled up through MPB alone
   * - 1
     - 1
     - 0
     - pulled down through MNA, MNB and N1 in series

A and B must be set up before VPHI rises and held until it has fallen. The
NAND is one MQSERL stage, so it counts as one cell against the depth rule of
zi_mq_inv_1.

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
   * - Area of sky130_fd_sc_hd__nand2_1
     - 3.75 um2 (1.38 by 2.72 um)
     - the kit's LEF
   * - Wiring capacitance
     - 4.01 fF
     - signoff run signoff/zirad.toml on this change (pex)
   * - Stated swing, held low / held high
     - at most 0.65 V / at least 1.11 V
     - not met with 1 fF or one receiver on Y (Swing)
   * - Input levels
     - 0.65 V / 1.11 V
     - the stated swing of the driving MQSERL cell
   * - max_capacitance
     - 9 fF
     - full-sine sweep at ss -40 C on this change

The area is 2.67 times that of the kit's NAND, above the goal of twice, and
stays listed in signoff/pending. The cell template document gives the reason.

Swing
-----

The swing bench drives A and B from two zi_mq_inv_1, whose inputs change at
VPHI troughs, along a walk through every change of input vector, so that each
held value meets the data edges of every next vector. It runs at 4 to
400 MHz with 1 fF, 5 fF, 9 fF (max_capacitance) and 20 fF on Y, and with one
zi_mq_inv_1 on Y that drives 5 fF itself. Held levels in volts, the worst over
the loads up to max_capacitance and the receiver, from ``tclsh
benches/swing.tcl -cell zi_mq_nand2_1 -corner CORNER`` at all fifteen corners
on this change:

.. list-table::
   :header-rows: 1
   :widths: 16 12 24 12 24

   * - Corner
     - Held high
     - Set by
     - Held low
     - Set by
   * - tt 27 C
     - 1.259
     - 4 MHz, one zi_mq_inv_1
     - 0.635
     - 4 MHz, 1 fF
   * - ss -40 C
     - 1.395
     - 4 MHz, one zi_mq_inv_1
     - 0.565
     - 4 MHz, 1 fF
   * - tt 125 C
     - 1.148
     - 4 MHz, one zi_mq_inv_1
     - 0.666
     - 4 MHz, 1 fF
   * - ff 125 C
     - 1.090
     - 4 MHz, 1 fF
     - 0.705
     - 4 MHz, 1 fF
   * - fs 125 C
     - 1.078
     - 4 MHz, one zi_mq_inv_1
     - 0.591
     - 4 MHz, 1 fF
   * - sf 125 C
     - 1.222
     - 4 MHz, one zi_mq_inv_1
     - 0.736
     - 4 MHz, 1 fF

The low is worst when both inputs fall after it. Each driver's data edge at
the trough lifts the driver's held high by about 0.23 V, and both lifts
reach Y through MNA and MNB. At sf 125 C with 1 fF the low is 0.653 V just
before that edge and 0.736 V at most after it, against 0.695 V when only A
falls. With 1 fF the
low misses the stated 0.65 V at six corners (tt 125 C, ff 27 C, ff 125 C,
sf -40 C, sf 27 C and sf 125 C), and with 5 fF it still reaches 0.666 V at
sf 125 C. The high misses with one receiver at fs 125 C (1.078 V) and with
1 fF at ff 125 C (1.090 V). Rows swing_nand2_high and swing_nand2_low miss,
the low also at tt 125 C in CI, and are listed in signoff/pending. With 20 fF,
beyond max_capacitance, the least high over the fifteen corners is 1.155 V
(ss -40 C, 400 MHz) and the greatest low 0.602 V (sf 125 C).

Mismatch
--------

The mismatch bench (``make mismatch``) runs the swing bench's 4 MHz, 5 fF
case on 30 samples (seeds 1 to 30), with the NAND and its two zi_mq_inv_1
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
     - 0.666
     - 0.653
     - 0.026
     - 0.723 (seed 25)
     - 15 of 30 above 0.65 V
   * - fs 125 C
     - high
     - 1.128
     - 1.127
     - 0.007
     - 1.115 (seed 23)
     - none below 1.11 V

The stated swing does not cover the lows even without mismatch, because the
nominal low with both inputs falling after it is 0.666 V. Half the samples
hold a low above 0.65 V, and the worst of them, 0.723 V, is the greatest low
of the three cells. No NAND size passes the sizing study at a swing widened
to 0.71 / 1.11 V (Sizing of the MQSERL cells), so this stays open as finding
R4-5 of the design review and row release1:swing:mismatch of
signoff/pending.

Load and speed
--------------

The full-sine bench runs every point of the Liberty tables under a continuous
sine, from the slowest input state of each edge (B falling with A high for the
rise through MPB alone, and the fall through the series stack). At ss -40 C
the rise at a 400 MHz power clock is the limit. The sweep ``tclsh
benches/full_sine.tcl -sweep -cell zi_mq_nand2_1 -corner ss_n40C_1v80``, run
on this change at the stated 0.65 / 1.11 V in steps of 0.5 fF, finds 9 fF the
largest load that passes, so max_capacitance stays 9 fF. The CI row
full_sine_nand2_next_load requires 10 fF to miss the swing at ss -40 C, and in
``signoff run signoff/zirad.toml`` on this change it misses 1.11 V by 53 mV.
Over the grid the least margins in that run are 28 mV on the rise (ss -40 C,
0.74 ns, 9 fF) and 90 mV on the fall (tt 125 C, 73.8 ns, 1 fF). The other
corners were not swept again, and the sweep at the former high of 1.13 V gave
largest passing loads of 16.5 fF at tt 27 C and 20.5 fF at tt 125 C. The NAND
has less drive than the inverter, because its pfets are narrower and its
wiring adds 4 fF.

Vectors
-------

The vectors bench runs the strings of Figure 5 of Performance Analysis of
Modified QSERL Circuit, A = 100100... and B = 110110..., behind zi_mq_inv_1
drivers at max_capacitance. The expected output, 011011..., is computed from
the function of the cell. In ``signoff run signoff/zirad.toml`` on this change
every bit holds its value at both the nominal rates (200 MHz power clock,
50 MHz data) and at 400/100 MHz, at every CI corner, with a least margin of
0.27 V beyond the stated swing (tt 125 C, 200 MHz). In ``make corners`` on
this change no bit is wrong at any of the fifteen corners, and the least
margin is 0.20 V (sf 125 C).

Timing
------

Figures from the committed Liberty of this change at a VPHI and input slew of
1.48 ns (the 200 MHz point), with A and B at 0.65 / 1.11 V, from ``make
lib``. Every arcs item of the NAND passes in ``signoff run
signoff/zirad.toml`` on this change but six setups at tt 27 C and ss -40 C,
which sign-off tries with 1 fF on Y only. The setups are taken with 9 fF
(max_capacitance) on Y, as for the inverter, and with 1 fF the setup of A
falling at tt 27 C is 1.65 ns against the 3.02 ns below (liberty_timing
bench on this change).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt_027C_1v80
     - ss_n40C_1v80
     - tt_125C_1v80
   * - VPHI to Y rise / fall, 4.5 fF (ns)
     - 1.44 / 1.21
     - 3.36 / 1.52
     - 1.12 / 1.15
   * - VPHI to Y rise / fall, 9 fF (ns)
     - 1.87 / 1.46
     - 5.12 / 1.93
     - 1.38 / 1.41
   * - A to Y rise / fall, 4.5 fF (ns)
     - 1.03 / 0.43
     - 2.98 / 0.84
     - 0.64 / 0.57
   * - B to Y rise / fall, 4.5 fF (ns)
     - 1.06 / 0.51
     - 3.12 / 0.98
     - 0.68 / 0.57
   * - setup of A rise / fall to VPHI falling, 9 fF (ns)
     - 1.94 / 3.02
     - 2.86 / 5.55
     - 2.02 / 2.06
   * - setup of B rise / fall to VPHI falling, 9 fF (ns)
     - 1.99 / 3.05
     - 3.00 / 5.56
     - 2.02 / 2.10
   * - hold of A rise / fall to VPHI falling (ns)
     - -0.85 / -1.19
     - -1.07 / -1.89
     - -0.93 / -0.75
   * - capacitance of A / B / VPHI / VPHIB (fF)
     - 2.90 / 2.66 / 3.98 / 3.69
     - 2.70 / 2.45 / 3.83 / 3.71
     - 2.94 / 2.73 / 3.61 / 2.94

As for the inverter, these delays hold the inputs at the stated swing through
the edge and so are slower than behind a real driver. While the cell is open
with the inputs at the stated swing, partly-on devices draw a static current
of 0.2 to 1.1 uW at tt 27 C and up to 5.8 uW at tt 125 C. A closed cell leaks
about 0.015 nW at tt 27 C.

Energy
------

The energy bench drives A and B through zi_mq_inv_1 with the paper's strings,
two power-clock periods a bit, and counts only the cell's own VPHI, VPHIB and
VPWR sources. sky130_fd_sc_hd__nand2_1 runs beside it behind kit inverters,
both as extracted by ``signoff extract``. Energy per data cycle (two bits) at
200 MHz power clock, 50 MHz data and 20 fF, from ``signoff run
signoff/zirad.toml`` on this change (bench energy_nand2):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt_027C_1v80
     - ss_n40C_1v80
     - tt_125C_1v80
   * - zi_mq_nand2_1 (fJ)
     - 36.5
     - 37.1
     - 37.3
   * - sky130_fd_sc_hd__nand2_1 (fJ)
     - 49.5
     - 49.5
     - 49.7
   * - Ratio
     - 0.74
     - 0.75
     - 0.75

With the strings, Y rises once and falls once every three bits, so the kit
cell charges 20 fF to 1.8 V two thirds of a time per data cycle, which is
43.2 fJ. The bench's 49.5 fJ adds about 6 fJ of the kit cell's own charge and
crowbar current.

Table 1 of Performance Analysis of Modified QSERL Circuit gives 7.2 fJ for its
180 nm MQSERL NAND against 11.26 fJ for CMOS, a ratio of 0.64. Our ratio is
1.15 to 1.17 times that, so the row energy_nand2_paper is a listed miss. Over
the fifteen corners of ``make corners`` on this change it runs from 1.12
(ff -40 C) to 1.21 (fs 125 C). The
paper's load is not stated, and its CMOS NAND uses 240 nm pfets, where the
kit's NAND is sized for speed. Our loss is dominated by the step from the held
level to the clock as P1 or N1 opens (doc/cells/zi_mq_inv_1.rst), which the
hvt switches and the held levels of SKY130 set.

Over the sweeps, our energy falls with the data rate (14.8 fJ at 1 MHz data
against 48.2 fJ for the kit, tt 27 C). Every load past 9 fF is beyond
max_capacitance. Y no longer reaches the stated 1.11 V with 50 fF and more at
ss -40 C (1.04 V at 50 fF, 0.69 V at 100 fF) or with 100 fF at tt 27 C
(1.04 V), and those points stay listed in signoff/pending. In ``make
corners`` on this change 50 fF misses at 1 of the 15 corners, 70 fF at 5 and
100 fF at 10.

The Liberty energy bench (``benches/liberty_energy.tcl -cell zi_mq_nand2_1``)
holds the 1.48 ns row of the tables to a second full-sine simulation. It runs
one copy of the NAND for each of the three transition pairs and each load, A
and B driven as in characterisation, and compares every rise and fall entry
with the worst arc of that edge, and each VPHI state at 9 fF with the worst
period in which Y is evaluated again. The rows liberty_energy_nand2_least and
liberty_energy_nand2_greatest hold every entry to within 10 percent. Ratios of
the simulated energy to the Liberty entry, from ``signoff run
signoff/zirad.toml`` on this change:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt_027C_1v80
     - ss_n40C_1v80
     - tt_125C_1v80
   * - Least ratio
     - 0.996
     - 0.996
     - 0.996
   * - Greatest ratio
     - 1.002
     - 1.005
     - 1.002

The least ratio is the fall at 1 fF at tt 27 C and ss -40 C, and VPHI with A
and B high at tt 125 C. The greatest is VPHI with A and B low at every corner.
