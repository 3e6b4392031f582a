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
     - li1 stripe at x = 1.15 um, y 0.795 to 2.56 um
   * - B
     - input
     - li1 stripe at x = 1.61 um, y 0.295 to 2.56 um
   * - Y
     - output
     - li1 stripe at x = 0.23 um, y 0.295 to 2.90 um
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
   * - P1, P1B
     - sky130_fd_pr__pfet_01v8_hvt
     - 0.84
     - 0.15
   * - MPA, MPB
     - sky130_fd_pr__pfet_01v8_hvt
     - 0.84
     - 0.15
   * - MNA, MNB
     - sky130_fd_pr__nfet_01v8
     - 0.55
     - 0.15
   * - N1
     - sky130_fd_pr__nfet_01v8
     - 0.63
     - 0.15
   * - CY
     - sky130_fd_pr__nfet_01v8
     - 0.625
     - 0.9

P1 and P1B are two fingers of the charging switch. CY is a load capacitor on
Y, one nfet with its gate on Y and the rest on VGND. With a 4 MHz power clock
at 125 C and only 1 fF or one zi_mq_inv_1 on Y, the clocks and the next data
edge couple into a lightly loaded Y, and CY holds Y against them. It is kept
to 0.56 um2 of gate, because every fF on Y slows the rise through MPA or MPB,
whose gate sits at the stated low, and both the logic check at sf -40 C and
the depth rule at ss -40 C bound that rise. The wide P1 fingers speed the
rise, and the wider MNA and MNB the fall. These sizes were chosen with the
logic, swing, full-sine and chain benches over all fifteen corners, run on
the extracted netlist with the devices edited in before the layout was
drawn, and not by the sizing study (``benches/sizing.tcl``), which offers no
capacitor and no second clock finger.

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
zi_mq_inv_1. The row chain_nand2_400 holds that for a path that the NAND
leads at 400 MHz (Load and speed).

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

   * - Figure
     - Value
     - Run
   * - Size
     - 2.76 by 5.44 um
     - layout generator, LEF
   * - Area
     - 15.01 um2
     - signoff run signoff/zirad.toml on this change (lvs)
   * - Area of sky130_fd_sc_hd__nand2_1
     - 3.75 um2 (1.38 by 2.72 um)
     - the kit's LEF
   * - Wiring capacitance
     - 5.68 fF
     - signoff run signoff/zirad.toml on this change (pex)
   * - Stated swing, held low / held high
     - at most 0.65 V / at least 1.11 V
     - met with every load of the swing bench at all fifteen corners (Swing)
   * - Input levels
     - 0.65 V / 1.11 V
     - the stated swing of the driving MQSERL cell
   * - max_capacitance
     - 14.5 fF
     - full-sine sweep at ss -40 C on this change

The area is 4.00 times that of the kit's NAND, above the goal of twice, and
stays listed in signoff/pending. The cell template document gives the reason.

Swing
-----

The swing bench drives A and B from two zi_mq_inv_1, whose inputs change at
VPHI troughs, along a walk through every change of input vector, so that each
held value meets the data edges of every next vector. It runs at 4 to 400 MHz
with 1 fF, 5 fF, 14.5 fF (max_capacitance) and 20 fF on Y, and with one
zi_mq_inv_1 on Y that drives 5 fF itself. Held levels in volts, the worst over
every load, from ``tclsh benches/swing.tcl -cell zi_mq_nand2_1 -corner
CORNER`` at all fifteen corners on the extracted cell of this change:

.. list-table::
   :header-rows: 1
   :widths: 16 12 24 12 24

   * - Corner
     - Held high
     - Set by
     - Held low
     - Set by
   * - tt 27 C
     - 1.291
     - 4 MHz, 1 fF
     - 0.537
     - 4 MHz, 1 fF
   * - ss -40 C
     - 1.411
     - 4 MHz, 1 fF
     - 0.494
     - 4 MHz, 1 fF
   * - tt 125 C
     - 1.183
     - 4 MHz, 1 fF
     - 0.567
     - 4 MHz, 1 fF
   * - ff 125 C
     - 1.135
     - 4 MHz, 1 fF
     - 0.587
     - 4 MHz, 1 fF
   * - fs 125 C
     - 1.122
     - 4 MHz, one zi_mq_inv_1
     - 0.509
     - 4 MHz, 1 fF
   * - sf 125 C
     - 1.239
     - 4 MHz, 1 fF
     - 0.621
     - 4 MHz, 1 fF

Both levels are worst at 4 MHz with 1 fF on Y, except the high at fs 125 C,
which the receiver sets. The low is worst when A and B are both high and then
both fall after it, because each driver's data edge at the trough lifts that
driver's held high, and both lifts couple into Y through MNA and MNB. The high
is worst when both inputs rise after it. CY holds Y against these edges, and
every held level stays inside the stated swing at all fifteen corners. The
least margins are 12 mV on the high (fs 125 C, one receiver) and 29 mV on the
low (sf 125 C, 1 fF). Rows swing_nand2_high and swing_nand2_low are met in
``signoff run signoff/zirad.toml`` on this change, with least margins of
73 mV on the high and 83 mV on the low, both at tt 125 C.

Mismatch
--------

The mismatch bench (``benches/mismatch.tcl``, ``make mismatch``) runs the
swing bench's case of a 4 MHz power clock and 5 fF on 30 samples (seeds 1 to
30), with the NAND and its two zi_mq_inv_1 drivers all varied under the PDK's mismatch models, at the two corners that set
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
     - 0.609
     - 0.607
     - 0.013
     - 0.630 (seed 21)
     - none above 0.65 V
   * - fs 125 C
     - high
     - 1.140
     - 1.138
     - 0.004
     - 1.126 (seed 10)
     - none below 1.11 V

Every sample holds the stated swing at 5 fF. The bench has not been run with
1 fF or one receiver on Y, where the corner margins are smallest, so the
stated swing is not yet shown to cover mismatch at light load
(signoff/pending).

Load and speed
--------------

The full-sine bench runs every point of the Liberty tables under a continuous
sine, from the slowest input state of each edge (B falling with A high for the
rise through MPB alone, and the fall through the series stack). At ss -40 C
the rise at a 400 MHz power clock is the limit. The sweep ``tclsh
benches/full_sine.tcl -sweep -cell zi_mq_nand2_1 -corner ss_n40C_1v80``, run
on this change at the stated 0.65 / 1.11 V in steps of 0.5 fF, finds 14.5 fF
the largest load that passes (15 fF fails), so max_capacitance is 14.5 fF. The
Liberty load index is 1 fF and four equal steps up to it (3.625, 7.25, 10.875
and 14.5 fF).

The CI row full_sine_nand2_next_load requires 1 fF more, 15.5 fF, to miss the
swing at ss -40 C, and in ``signoff run signoff/zirad.toml`` on this change it
misses 1.11 V by 26 mV. At tt 27 C and tt 125 C the same run holds 15.5 fF
inside the swing by 161 mV and 128 mV. Over the grid the least margins in that
run are 14 mV on the rise (ss -40 C, 0.74 ns, 14.5 fF) and 106 mV on the fall
(tt 125 C, 73.8 ns, 1 fF). The other corners were not swept on this change,
but in ``make corners`` on this change the grid up to 14.5 fF holds at all
fifteen, with least margins of 14 mV on the rise (ss -40 C) and 59 mV on the
fall (sf 125 C).

A path that the NAND leads settles 2 cells in one E at 400 MHz, the count of
the depth rule. The chain bench with ``-lead zi_mq_nand2_1`` drives A from a
rail-to-rail source that changes at a VPHI trough, with B tied high, and then
B with A tied high, through the NAND and three zi_mq_inv_1, with 5 fF beside
each next input. Row chain_nand2_400 holds every corner to 2 cells, and in
``make corners`` on this change every corner meets it. The ss, sf and fs
corners and tt at -40 C and 27 C settle exactly 2, tt 125 C, ff -40 C and
ff 27 C settle 3, and ff 125 C settles 4.

Vectors
-------

The vectors bench runs the strings of Figure 5 of Performance Analysis of
Modified QSERL Circuit, A = 100100... and B = 110110..., behind zi_mq_inv_1
drivers at max_capacitance. The expected output, 011011..., is computed from
the function of the cell. In ``signoff run signoff/zirad.toml`` on this change
every bit holds its value at both the nominal rates (200 MHz power clock,
50 MHz data) and at 400/100 MHz, at every CI corner, with a least margin of
0.31 V beyond the stated swing (tt 27 C, 200 MHz). In ``make corners`` on this
change no bit is wrong at any of the fifteen corners, and the least margin is
0.26 V (sf -40 C).

Sign-off's logic check holds the cell to its Verilog model at all fifteen
corners in ``make corners`` on this change. Its slowest case is the rise
through MPA alone at sf -40 C, with VPHI rising sharply, A at 0.65 V, B at
1.11 V and 2 fF on Y. A rerun of sign-off's logic deck there on this change
reads Y at 1.17 V 5.4 ns after VPHI rises, where the check needs 1.11 V.

Timing
------

Figures from the committed Liberty of this change at a VPHI and input slew of
1.48 ns (the 200 MHz point), with A and B at 0.65 / 1.11 V, from ``make lib``.
Each setup and hold is the worse of 1 fF and 14.5 fF (max_capacitance) on Y.
For the setups that is 14.5 fF but for B falling at ss -40 C, which 1 fF sets
(5.34 ns, against 5.28 ns with 14.5 fF). With 1 fF the setup of A falling at tt 27 C is 2.10 ns against
the 3.66 ns below (liberty_timing bench in ``signoff run signoff/zirad.toml``
on this change).

In ``signoff run signoff/zirad.toml`` on this change every arcs item of the
NAND passes but eleven setups, all but B falling at tt 125 C. Sign-off tries
each setup with 1 fF on Y only and finds the table more pessimistic than the
cell needs there. At tt 27 C, for example, the table gives 2.30 ns for A
rising at a 0.74 ns input slew, where the cell works with 1 fF at 1.61 ns.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt_027C_1v80
     - ss_n40C_1v80
     - tt_125C_1v80
   * - VPHI to Y rise / fall, 7.25 fF (ns)
     - 1.65 / 1.47
     - 4.31 / 1.73
     - 1.23 / 1.44
   * - VPHI to Y rise / fall, 14.5 fF (ns)
     - 2.10 / 1.76
     - 6.24 / 2.13
     - 1.49 / 1.77
   * - A to Y rise / fall, 7.25 fF (ns)
     - 1.25 / 0.73
     - 3.99 / 1.03
     - 0.74 / 0.90
   * - B to Y rise / fall, 7.25 fF (ns)
     - 1.28 / 0.80
     - 4.11 / 1.15
     - 0.77 / 0.90
   * - setup of A rise / fall to VPHI falling (ns)
     - 2.40 / 3.66
     - 3.09 / 5.26
     - 2.59 / 2.32
   * - setup of B rise / fall to VPHI falling (ns)
     - 2.47 / 3.67
     - 3.22 / 5.33
     - 2.60 / 2.35
   * - hold of A rise / fall to VPHI falling (ns)
     - -0.97 / -1.36
     - -1.07 / -2.20
     - -1.10 / -0.92
   * - capacitance of A / B / VPHI / VPHIB (fF)
     - 3.70 / 3.17 / 7.52 / 7.79
     - 3.45 / 2.92 / 7.17 / 7.24
     - 3.74 / 3.26 / 11.92 / 5.51

As for the inverter, these delays hold the inputs at the stated swing through
the edge and so are slower than behind a real driver. While the cell is open
with the inputs at the stated swing, partly-on devices draw a static current
of 0.3 to 1.6 uW at tt 27 C and up to 8.3 uW at tt 125 C. A closed cell leaks
about 0.02 nW at tt 27 C.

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
     - 44.6
     - 45.0
     - 45.4
   * - sky130_fd_sc_hd__nand2_1 (fJ)
     - 49.5
     - 49.5
     - 49.7
   * - Ratio
     - 0.90
     - 0.91
     - 0.91

With the strings, Y rises once and falls once every three bits, so the kit
cell charges 20 fF to 1.8 V two thirds of a time per data cycle, which is
43.2 fJ. The bench's 49.5 fJ adds about 6 fJ of the kit cell's own charge and
crowbar current.

At 200/50 MHz and 20 fF the NAND draws 0.90 to 0.91 of the kit NAND's
energy, so the stretch row energy_nand2_nominal (at most the kit's energy) is
met at every CI corner. CY still costs energy, because each fF on Y costs
about 1.7 fJ here (27.1 fJ at 10 fF against 44.6 fJ at 20 fF, tt 27 C).

Table 1 of Performance Analysis of Modified QSERL Circuit gives 7.2 fJ for its
180 nm MQSERL NAND against 11.26 fJ for CMOS, a ratio of 0.64. Our ratio is
1.41 to 1.43 times that in CI, so the row energy_nand2_paper is a listed
miss. Over the fifteen corners of ``make corners`` on this
change it runs from 1.36 (ff -40 C) to 1.46 (fs 125 C). The paper's load is not stated, and its CMOS NAND uses
240 nm pfets, where the kit's NAND is sized for speed. Our loss is dominated
by the step from the held level to the clock as P1 or N1 opens
(doc/cells/zi_mq_inv_1.rst), which the hvt switches and the held levels of
SKY130 set.

Over the sweeps, our energy falls with the data rate (17.7 fJ at 1 MHz data
against 48.2 fJ for the kit, tt 27 C). Every load past 14.5 fF is beyond
max_capacitance. At the CI corners Y holds the stated swing with loads up to
70 fF, and with 100 fF it misses only at ss -40 C, by 67 mV. That point stays
listed in signoff/pending. In ``make corners`` on this change 50 fF and 70 fF
hold the swing at every corner, and 100 fF misses at 2 of the 15, by 67 mV at
ss -40 C and 113 mV at sf -40 C.

The Liberty energy bench (``benches/liberty_energy.tcl -cell zi_mq_nand2_1``)
holds the 1.48 ns row of the tables to a second full-sine simulation. It runs
one copy of the NAND for each of the three transition pairs and each load, A
and B driven as in characterisation, and compares every rise and fall entry
with the worst arc of that edge, and each VPHI state at 14.5 fF with the worst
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
     - 0.997
     - 0.998
     - 0.994
   * - Greatest ratio
     - 1.003
     - 1.004
     - 1.003

The least ratio is the fall at 1 fF at every CI corner. The greatest is VPHI
with A and B low at 14.5 fF at tt 27 C and ss -40 C, and the fall at 14.5 fF
at tt 125 C.
