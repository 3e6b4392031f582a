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

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Run
   * - Size
     - 1.84 by 5.44 um
     - layout generator, LEF
   * - Area
     - 10.01 um2
     - signoff run signoff/zirad.toml (lvs)
   * - Wiring capacitance
     - 3.03 fF
     - signoff run signoff/zirad.toml (pex)
   * - Stated swing, held low / held high
     - at most 0.62 V / at least 1.16 V
     - benches/swing_study.tcl on the schematic, 15 corners, 4, 200 and 400 MHz, 5 and 20 fF
   * - Input levels
     - 0.62 V / 1.16 V
     - the stated swing of the driving MQSERL cell

The worst held levels at a 4 MHz power clock are 1.164 V high (fs, 125 C) and
0.611 V low (sf, 125 C), both at 5 fF. signoff logic holds the extracted cell
to the stated swing, with A driven at the same levels, at the three CI corners
in CI and at all fifteen corners from ``make corners``.

Timing and power
----------------

The Liberty in lib/ models the cell as a latch open while VPHI is high
(doc/characterisation.rst). The figures below are read from it at the 200 MHz
point, a VPHI and A slew of 1.48 ns, with A at 0.62 / 1.16 V. They come from
``make lib`` on the netlist of ``signoff extract``, and ``signoff run
signoff/zirad.toml`` re-simulates the delays, slews, constraints, capacitances
and leakage (arcs). Energy is not re-simulated by sign-off.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt_027C_1v80
     - ss_n40C_1v80
     - tt_125C_1v80
   * - VPHI to Y rise / fall, 10 fF (ns)
     - 1.59 / 1.10
     - 3.48 / 1.30
     - 1.24 / 1.07
   * - VPHI to Y rise / fall, 20 fF (ns)
     - 2.25 / 1.35
     - 5.73 / 1.65
     - 1.66 / 1.33
   * - A to Y rise / fall, 10 fF (ns)
     - 1.22 / 0.46
     - 3.23 / 0.79
     - 0.83 / 0.50
   * - setup of A rise / fall to VPHI falling (ns)
     - 1.02 / 1.53
     - 1.34 / 2.57
     - 1.02 / 1.13
   * - hold of A rise / fall to VPHI falling (ns)
     - -0.77 / -1.18
     - -0.98 / -1.78
     - -0.79 / -0.81
   * - capacitance of A / VPHI / VPHIB (fF)
     - 2.99 / 3.83 / 3.72
     - 2.75 / 3.74 / 3.54
     - 3.08 / 3.57 / 4.20
   * - energy of a Y rise / fall over VPHI, 20 fF (fJ)
     - 6.4 / 20.1
     - 0.7 / 10.9
     - 14.4 / 20.7
   * - energy of a period with Y unchanged, A low / high, 20 fF (fJ)
     - 7.3 / 2.1
     - 3.4 / 3.6
     - 5.5 / 3.8

The energies of a Y edge are per output edge, over and above the energy of a
period with Y unchanged, which Liberty charges on VPHI. With A at the stated
swing the pull-up is weak: in the energy runs at 200 MHz and 20 fF, Y rises
from its held low to only 0.77 V in one period at tt 27 C, and further in the
next. The low rise energy at ss -40 C comes from such an unfinished edge. The
full-sine bench, which sets max_capacitance, is not built yet, so
max_capacitance is the nominal 20 fF for now and is listed in signoff/pending.

While the cell is open with A at its held level, the device on the far side
is partly on and draws a static current: 671 nW with A at 0.62 V and 166 nW
with A at 1.16 V at tt 27 C, and up to 2.7 uW at tt 125 C. A closed cell
leaks under 0.1 nW.

The swing bench on the extracted cell behind a real MQSERL driver is not built
yet and is listed in signoff/pending.
