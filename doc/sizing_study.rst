Sizing of zi_mq_nand2_1 and zi_mq_xor2_1
=========================================

Each two-input MQSERL cell is sized for the lowest energy per data cycle at the
nominal workload (200 MHz power clock, 50 MHz data) with 20 fF on Y, among the
sizes that keep the stated swing (0.65 / 1.13 V) at every CI corner. The study
is ``benches/sizing.tcl``, which runs the schematic of the cell with each
device group set to a pair of widths.

Method
------

The inputs carry the strings of Performance Analysis of Modified QSERL Circuit
(Sections 3.3 and 3.4): A = 100100... and B = 110110... for the NAND, A =
110110... and B = 100100... for the XOR. Each bit holds for two power-clock
periods, as in the energy bench of zi_mq_inv_1, so a data cycle of two bits is
four periods. Every input comes from a zi_mq_inv_1 schematic driver on its own
clock sources, fed by a full-rail source that changes at VPHI troughs. The
driver and the cell therefore settle in the same E, which is the tightest case
that the depth rule allows for one driver in front of the cell.

One pass of six bits warms the cell up and the next is measured. The energy of
a variant is that of the cell's own VPHI, VPHIB and VPWR sources plus that of
its drivers, so that a larger input gate is charged for. It is divided by the
three data cycles of the pass and averaged over tt 27 C, ss -40 C and tt 125 C.
Y must be beyond the stated swing at two points of every measured bit: as VPHI
falls through mid-swing at the end of the bit's first E, and over the H after
its second E. The margin of a variant is the least of these over the three
corners.

The candidate widths are 0.42, 0.55, 0.65 and 0.84 um for the pfets (the upper
pfet band takes 0.85 um at most) and 0.42, 0.52 and 0.65 um for the nfets. The
kit's nfet_01v8 models have no bin below 0.42 um at L = 0.15 um, so the 0.36 um
that the PDK's rules allow is not tried. Every device of the NAND is one group.
The XOR has two groups: its stage (P1, M1 to M8 and N1) and its complement
inverters, which are tried at the zi_mq_inv_1 sizes (0.84 / 0.42 um) and at the
least (0.42 / 0.42 um).

Results
-------

The figures below come from ``tclsh benches/sizing.tcl -cell zi_mq_nand2_1``
and ``-cell zi_mq_xor2_1`` on the schematics. Energy is the mean of the three
corners, in fJ per data cycle. Every margin that sets a variant's fate falls at
ss -40 C, where a narrow pull-up does not reach 1.13 V by the end of the first
E.

.. list-table:: zi_mq_nand2_1 (every device)
   :header-rows: 1

   * - pfet / nfet (um)
     - Cell (fJ)
     - Cell and drivers (fJ)
     - Margin (V)
   * - 0.42 / 0.42
     - 34.07
     - 38.94
     - -0.159
   * - 0.55 / 0.42
     - 34.63
     - 39.83
     - -0.063
   * - 0.55 / 0.65
     - 34.01
     - 39.94
     - -0.032
   * - **0.65 / 0.42**
     - **34.98**
     - **40.40**
     - **0.128**
   * - 0.65 / 0.65
     - 34.36
     - 40.52
     - 0.155
   * - 0.84 / 0.42
     - 35.37
     - 41.22
     - 0.337

.. list-table:: zi_mq_xor2_1 (stage, complements at 0.42 / 0.42 um)
   :header-rows: 1

   * - Stage pfet / nfet (um)
     - Cell (fJ)
     - Cell and drivers (fJ)
     - Margin (V)
   * - 0.42 / 0.42
     - 34.36
     - 41.01
     - -0.416
   * - 0.65 / 0.42
     - 39.35
     - 46.47
     - -0.222
   * - 0.84 / 0.42
     - 41.64
     - 49.16
     - -0.006
   * - **0.84 / 0.52**
     - **42.19**
     - **49.95**
     - **0.009**
   * - 0.84 / 0.65
     - 42.64
     - 50.72
     - 0.010

The complement inverters at the zi_mq_inv_1 sizes cost 0.7 to 1.3 fJ more in
every stage variant and never gain margin, so they are drawn at 0.42 / 0.42 um.
That choice was wrong outside the CI corners. Sign-off's logic check at sf
-40 C and sf 27 C, with the inputs held at 0.65 V and VPHI high, finds the
least complement inverters unable to drive AN and BN high (datasheet of
zi_mq_xor2_1). A study that sets the size of the complements must also run
that static case at the skewed corners.

The chosen sizes, now in the schematics, are:

.. list-table::
   :header-rows: 1

   * - Cell
     - pfets (hvt)
     - nfets
   * - zi_mq_nand2_1
     - 0.65 um
     - 0.42 um
   * - zi_mq_xor2_1, stage
     - 0.84 um
     - 0.52 um
   * - zi_mq_xor2_1, complements
     - 0.42 um
     - 0.42 um

Notes
-----

The energy of the NAND varies by only 6 percent over the whole range, because
the 20 fF load dominates every variant. The choice is set by the swing at
ss -40 C, which jumps from 1.10 V at 0.55 um pfets to 1.26 V at 0.65 um, since
a pull-up of two pfets in series that is a little too weak leaves Y short of
the swing when P1 closes.

The XOR stage pulls up through three pfets in series (P1, then M1 or M2, then
M3 or M4), and its complements settle only after the inverters inside the cell
have moved, so with the driver in front it is three MQSERL stages deep in one
E. Even at the widest pfet that the band takes, the first-E level at ss -40 C
clears 1.13 V by only 9 mV. The stage nfets at 0.52 um rather than 0.42 um
make the difference between a 9 mV pass and a 6 mV miss. This margin is thin,
so the layout's parasitics can take it away. The full-sine bench of the drawn
cell, which also runs the 400 MHz slew, sets its max_capacitance.
