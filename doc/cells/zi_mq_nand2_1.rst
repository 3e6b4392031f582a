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
     - middle met1 rail, 1.8 V DC, biases the n-well only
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

The widths come from the sizing study (doc/sizing_study.rst). It picks the
lowest energy per data cycle at 200/50 MHz and 20 fF that still reaches the
stated swing at every CI corner, and 0.65 um is the narrowest pfet that
reaches 1.13 V by the end of the first E at ss -40 C.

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
     - signoff run signoff/zirad.toml (lvs)
   * - Area of sky130_fd_sc_hd__nand2_1
     - 3.75 um2 (1.38 by 2.72 um)
     - the kit's LEF
   * - Wiring capacitance
     - 4.01 fF
     - signoff run signoff/zirad.toml (pex)
   * - Stated swing, held low / held high
     - at most 0.65 V / at least 1.13 V
     - swing bench, CI corners (one make-corners miss, below)
   * - Input levels
     - 0.65 V / 1.13 V
     - the stated swing of the driving MQSERL cell
   * - max_capacitance
     - 9 fF
     - ``make max-capacitance CELL=zi_mq_nand2_1``, full-sine bench at ss -40 C

The area is 2.67 times that of the kit's NAND, above the goal of twice, and
stays listed in signoff/pending. doc/template.rst gives the reason.

Swing
-----

The swing bench drives A and B from two zi_mq_inv_1, whose inputs change at
VPHI troughs, along a walk that takes every transition of Y once. It runs at
4 to 400 MHz with 5 fF, 9 fF (max_capacitance) and 20 fF on Y. Held levels in
volts, the worst over those runs, from ``signoff run signoff/zirad.toml``
(bench swing_nand2):

.. list-table::
   :header-rows: 1
   :widths: 30 17 17 36

   * - Corner
     - Held high
     - Held low
     - Set by
   * - tt 27 C
     - 1.303
     - 0.551
     - 4 MHz, 5 fF
   * - ss -40 C
     - 1.150
     - 0.488
     - high at 400 MHz and 20 fF, low at 4 MHz and 5 fF
   * - tt 125 C
     - 1.198
     - 0.580
     - 4 MHz, 5 fF

We also ran the swing bench at all fifteen corners (``tclsh benches/swing.tcl
-cell zi_mq_nand2_1 -corner CORNER``). The low stays under 0.65 V everywhere,
at most 0.646 V (sf 125 C). The high misses by 3 mV at fs 125 C, where Y holds
1.127 V at 4 MHz and 5 fF, and is at least 1.138 V elsewhere. The miss is
listed in signoff/pending. Stating a library swing of 1.12 V would cure it,
but every cell would then have to be characterised again at the new input
levels.

Load and speed
--------------

The full-sine bench runs every point of the Liberty tables under a continuous
sine, from the slowest input state of each edge (B falling with A high for
the rise through MPB alone, and the fall through the series stack). At
ss -40 C the rise at a 400 MHz power clock is the limit: 9 fF passes and
9.5 fF fails, so max_capacitance is 9 fF. The CI row full_sine_nand2_next_load
requires 10 fF to miss the swing at ss -40 C, and it misses by 73 mV. The
largest passing loads at the other CI corners are 16.5 fF (tt 27 C) and
20.5 fF (tt 125 C). The NAND has less drive than the inverter, because its
pfets are narrower and its wiring adds 4 fF.

Vectors
-------

The vectors bench runs the strings of Figure 5 of Performance Analysis of
Modified QSERL Circuit, A = 100100... and B = 110110..., behind zi_mq_inv_1
drivers at max_capacitance. The expected output, 011011..., is computed from
the function of the cell. Every bit holds its value at both the nominal rates
(200 MHz power clock, 50 MHz data) and at 400/100 MHz, at every CI corner,
with a least margin of 0.27 V beyond the stated swing (tt 125 C, 200 MHz).

Timing
------

Figures from the Liberty in lib/ at a VPHI and input slew of 1.48 ns (the
200 MHz point), with A and B at 0.65 / 1.13 V, from ``make lib``:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt_027C_1v80
     - ss_n40C_1v80
     - tt_125C_1v80
   * - VPHI to Y rise / fall, 4.5 fF (ns)
     - 1.44 / 1.18
     - 3.37 / 1.45
     - 1.13 / 1.12
   * - VPHI to Y rise / fall, 9 fF (ns)
     - 1.87 / 1.40
     - 5.13 / 1.81
     - 1.39 / 1.36
   * - A to Y rise / fall, 4.5 fF (ns)
     - 1.05 / 0.39
     - 2.99 / 0.77
     - 0.68 / 0.51
   * - B to Y rise / fall, 4.5 fF (ns)
     - 1.08 / 0.46
     - 3.14 / 0.90
     - 0.72 / 0.51
   * - setup of A rise / fall to VPHI falling (ns)
     - 1.12 / 1.67
     - 1.52 / 3.29
     - 1.17 / 1.20
   * - setup of B rise / fall to VPHI falling (ns)
     - 1.19 / 1.72
     - 1.63 / 3.45
     - 1.18 / 1.26
   * - hold of A rise / fall to VPHI falling (ns)
     - -0.82 / -1.22
     - -1.04 / -1.92
     - -0.89 / -0.80
   * - capacitance of A / B / VPHI / VPHIB (fF)
     - 2.86 / 2.63 / 3.99 / 3.74
     - 2.66 / 2.43 / 3.85 / 3.69
     - 2.91 / 2.71 / 3.61 / 3.02

As for the inverter, these delays hold the inputs at the stated swing through
the edge and so are slower than behind a real driver. While the cell is open
with the inputs at the stated swing, partly-on devices draw a static current
of 0.2 to 1.1 uW at tt 27 C and up to 4.9 uW at tt 125 C. A closed cell leaks
about 0.015 nW.

Energy
------

The energy bench drives A and B through zi_mq_inv_1 with the paper's strings,
two power-clock periods a bit, and counts only the cell's own VPHI, VPHIB and
VPWR sources. sky130_fd_sc_hd__nand2_1 runs beside it behind kit inverters,
both as extracted by ``signoff extract``. Energy per data cycle (two bits) at
200 MHz power clock, 50 MHz data and 20 fF, from ``signoff run
signoff/zirad.toml`` (bench energy_nand2):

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
1.15 to 1.17 times that, so the row energy_nand2_paper is a listed miss. The
paper's load is not stated, and its CMOS NAND uses 240 nm pfets, where the
kit's NAND is sized for speed. Our loss is dominated by the step from the held
level to the clock as P1 or N1 opens (doc/cells/zi_mq_inv_1.rst), which the
hvt switches and the held levels of SKY130 set.

Over the sweeps, our energy falls with the data rate (14.8 fJ at 1 MHz data
against 48.2 fJ for the kit, tt 27 C). Every load past 9 fF is beyond
max_capacitance. With 50 fF and more at ss -40 C, and with 100 fF at tt 27 C,
Y no longer reaches its stated high, and those points stay listed in
signoff/pending.

The Liberty energy bench (``benches/liberty_energy.tcl -cell zi_mq_nand2_1``)
holds the 1.48 ns row of the tables to a second full-sine simulation. It runs
one copy of the NAND for each of the three transition pairs and each load, A
and B driven as in characterisation, and compares every rise and fall entry
with the worst arc of that edge, and each VPHI state at 9 fF with the worst
period in which Y is evaluated again. The rows liberty_energy_nand2_least and
liberty_energy_nand2_greatest hold every entry to within 10 percent. Ratios of
the simulated energy to the Liberty entry, from the bench run with
``-corner``:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt_027C_1v80
     - ss_n40C_1v80
     - tt_125C_1v80
   * - Least ratio
     - 0.996
     - 0.995
     - 0.996
   * - Greatest ratio
     - 1.002
     - 1.004
     - 1.001

The least ratio is the fall at 1 fF at tt 27 C and ss -40 C, and VPHI with A
and B high at tt 125 C. The greatest is VPHI with A and B low at every corner.
