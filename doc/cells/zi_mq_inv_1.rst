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

Delay, constraints, pin capacitance and energy per cycle come with the
characteriser, and the swing bench on the extracted cell behind a real MQSERL
driver is not built yet. Both are listed in signoff/pending.
