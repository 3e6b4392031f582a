Sizing of the MQSERL cells
==========================

Each MQSERL cell is sized for the lowest energy per data cycle at the nominal
workload (200 MHz power clock, 50 MHz data, 20 fF on Y), among the sizes that
keep the stated swing of signoff/library.toml at every one of the fifteen
corners of ``make corners``. The study is ``benches/sizing.tcl``, which runs
the schematic of the cell with each device group set to one of a few widths
and pfet thresholds. ``make sizing`` runs the inverter first and then the NAND
and the XOR, because the inverter drives the inputs of the other two.

Targets
-------

The stated swing is set before any sizing. It is the envelope of the swing
bench on the drawn cells over all fifteen corners, 4 to 400 MHz, 5 fF to
max_capacitance, rounded outward to 10 mV. On the drawn cells the greatest
held low is 0.646 V (zi_mq_nand2_1, sf 125 C, 4 MHz,
5 fF) and the least held high 1.120 V (zi_mq_xor2_1, fs 125 C, 4 MHz, 5 fF),
so the study sizes against 0.65 / 1.11 V. The mismatch bench shows that this
envelope does not cover mismatch; see the last section.

Method
------

A variant passes only if, at every corner:

- With VPHI at 1.8 V, VPHIB at 0 V and every input at the stated level of its
  value, the DC operating point of every input vector puts each node that
  drives a gate or a pin beyond the level of its value. These nodes are Y, and
  in the XOR also AN and BN. This is the case that signoff's logic check
  simulates, and it is where the earlier study went wrong: behind 200 MHz
  drivers the inputs sit well below the stated low, so a weak pull-up never
  shows.
- Behind zi_mq_inv_1 drivers, the held levels of the swing bench (the same
  vectors and readings, 4, 10, 40, 100, 200 and 400 MHz) with 5 fF and with
  the cell's max_capacitance stay beyond the stated swing. The inverter is
  driven by copies of itself, the other cells by the chosen inverter.

Energy is measured as in the energy bench, on the paper's strings (Performance
Analysis of Modified QSERL Circuit, Sections 3.3 and 3.4, and A = 100100... for
the inverter). It counts the cell's own VPHI, VPHIB and VPWR sources and those
of its drivers, per data cycle, and is the mean over the fifteen corners. The
DC check runs on every variant first. Energy runs on every DC passer, and the
swing check then runs in order of rising energy until one variant passes,
which gives the same answer as checking all of them. The table also reports,
without judging it, Y's margin at the close of the first E of each bit in the
energy run.

A schematic has no junction capacitance, and its held levels at a 4 MHz clock
read 25 to 50 mV worse than the drawn cell's. Every device therefore gets
drain and source junctions as if each side were a contacted end of 0.265 um,
as the generators draw it (ad = as = 0.265 W). With them, the NAND's held high
at fs 125 C, 4 MHz, 5 fF reads 1.115 V against 1.127 V on the extracted cell.

Each pull-up group has a width (0.42, 0.55, 0.65 or 0.84 um) and a threshold:
hvt for every pfet, mixed (the clock pfet P1, PA1 or PB1 hvt and the data pfets
standard), or standard for every pfet. Each pull-down group has a width (0.42,
0.52 or 0.65 um), and L stays 0.15 um. The groups follow what a layout can hold.
With its clock pfets 0.36 um from standard data gates (hvtp.4), the XOR's
bands take pfets from 0.55 um and nfets up to 0.52 um. A NAND with standard
data pfets beside an hvt P1 does not fit four sites (Cell template), so the
NAND's pull-up stays hvt.

Results
-------

The runs are ``tclsh benches/sizing.tcl -cell NAME -low 0.65 -high 1.11
-workers 4`` on the study as committed. Energy is in fJ per data cycle.
Margins are in volts, and a negative one fails. The inverter took 298 s, the
NAND 294 s and the XOR 2,028 s on a shared 8-core machine.

.. list-table:: zi_mq_inv_1 (36 variants, 29 pass DC)
   :header-rows: 1

   * - Pull-up / pull-down
     - DC margin
     - Energy
     - Swing margin
     - Verdict
   * - standard 0.42 / 0.65
     - 0.219
     - 35.31
     - -0.057 (fs 125 C, 4 MHz, high)
     - fails swing
   * - standard 0.42 / 0.42
     - 0.282
     - 35.35
     - -0.052 (fs 125 C, 4 MHz, high)
     - fails swing
   * - standard 0.42 / 0.52
     - 0.298
     - 35.37
     - -0.055 (fs 125 C, 4 MHz, high)
     - fails swing
   * - **mixed 0.42 / 0.42**
     - **0.259**
     - **35.63**
     - **0.014 (sf 125 C, 4 MHz, low)**
     - **chosen**
   * - hvt 0.84 / 0.42 (as drawn)
     - 0.203
     - 37.35
     - not run
     - passes DC
   * - hvt 0.65 / 0.42
     - 0.051
     - 36.66
     - not run
     - passes DC

An all-standard pull-up releases Y early as VPHI falls, so its held high at
fs 125 C misses by 50 to 60 mV. Keeping P1 hvt holds it. Every hvt variant
under 0.65 um, and the one at 0.65 um with 0.65 um nfets, fails the DC case at
sf -40 C, where A at 0.65 V leaves MN well on against a slow hvt pull-up.

.. list-table:: zi_mq_nand2_1 (hvt pull-ups, 12 variants, 6 pass DC)
   :header-rows: 1

   * - Pull-up / pull-down
     - DC margin
     - Energy
     - Swing margin
     - Verdict
   * - **hvt 0.65 / 0.42**
     - **0.130**
     - **41.34**
     - **0.011 (fs 125 C, 4 MHz, high)**
     - **chosen, as drawn**
   * - hvt 0.65 / 0.52
     - 0.138
     - 41.66
     - not run
     - passes DC
   * - hvt 0.84 / 0.42
     - 0.280
     - 42.38
     - not run
     - passes DC
   * - hvt 0.55 / 0.42
     - -0.044 (sf -40 C, A0B1)
     - 
     - 
     - fails DC

.. list-table:: zi_mq_xor2_1 (324 variants, 96 pass DC)
   :header-rows: 1

   * - Stage pull-up / pull-down, complement pull-up / pull-down
     - DC margin
     - Energy
     - Swing margin
     - Verdict
   * - **hvt 0.65 / 0.42, standard 0.55 / 0.42**
     - **0.096**
     - **50.73**
     - **0.024 (sf 125 C, 4 MHz, low)**
     - **chosen**
   * - hvt 0.65 / 0.42, mixed 0.55 / 0.42
     - 0.096
     - 50.86
     - not run
     - passes DC
   * - hvt 0.65 / 0.42, hvt 0.65 / 0.42
     - 0.051 (sf -40 C, AN)
     - 51.17
     - not run
     - passes DC
   * - hvt 0.84 / 0.52, hvt 0.84 / 0.42 (the drawn stage, wider complements)
     - 0.203 (sf -40 C, AN)
     - 55.70
     - not run
     - passes DC
   * - hvt 0.65 / 0.42, hvt 0.55 / 0.52
     - -0.098 (sf -40 C, AN)
     - 
     - 
     - fails DC

The drawn XOR has hvt complement pull-ups of 0.42 um. Its AN at sf -40 C with
A at 0.65 V is 0.58 V, where the study needs 1.11 V. Even hvt pull-ups of
0.55 um miss that case by 98 mV, while standard-threshold ones of 0.55 um
clear it. The chosen stage
is narrower than the drawn one (0.65 / 0.42 um against 0.84 / 0.52 um),
because the held swing does not need the first E to settle at 20 fF. Its
first-E margin in the energy run is -0.24 V at ss -40 C, so it does not settle
in the E in which its inputs arrive at 20 fF.

The study's choices are:

.. list-table::
   :header-rows: 1

   * - Cell
     - pfets
     - nfets
   * - zi_mq_inv_1
     - P1 hvt 0.42 um, MP standard 0.42 um
     - 0.42 um
   * - zi_mq_nand2_1
     - hvt 0.65 um (as drawn)
     - 0.42 um (as drawn)
   * - zi_mq_xor2_1, stage
     - hvt 0.65 um
     - 0.42 um
   * - zi_mq_xor2_1, complements
     - standard 0.55 um
     - 0.42 um

Trial of the chosen sizes
-------------------------

We drew the inverter and the XOR at these sizes (the inverter with each series
stack split across the two bands of its kind, so that the hvt P1 and the
standard MP sit apart, and the XOR with its clock pfet columns 0.36 um from
the data gates for hvtp.4), characterised all three cells at 0.65 / 1.11 V and
ran ``signoff run signoff/zirad.toml`` and ``signoff/zirad_corners.toml`` on
that trial build. It is not in the repository, because it makes the library
worse in ways that the study does not judge:

- max_capacitance from the full-sine sweep at ss -40 C fell from 13 to 9 fF
  for the inverter and from 7.5 to 5 fF for the XOR.
- The depth rule fell at ss -40 C to 2 inverters at 200 MHz and 1 at 400 MHz
  with 5 fF on each, and none at 400 MHz with max_capacitance (rows chain_200,
  chain_400 and chain_400_max, against 4, 2 and 1).
- Logic still failed for the XOR at sf -40 C. Its DC operating points pass,
  but with A at 0.65 V its hvt stage pull-up brings Y only to 0.90 V within
  the 5.4 ns that the check holds each vector.
- Seven arcs items failed: the inverter's VPHI-to-Y rise slew at the 73.8 ns
  slew and 1 fF (the table 16.5 ns, ngspice 163 ns), the XOR's rise slews at
  1.48 to 14.8 ns slews by 18 to 70 percent, and the XOR's setup at ss -40 C
  (the table 3.8 ns where the cell works at 2.7 ns).

So the drawn cells keep their sizes, and the study must grow before it sizes
them again. It needs the depth rule and the present max_capacitance as
criteria, and the logic check's settling time next to its DC case. The slew
mismatch with standard-threshold pull-ups also needs finding in the
characteriser first. The stated swing of 0.65 / 1.11 V stands, because it is
the envelope of the cells as drawn. zi_mq_xor2_1 still fails logic at sf -40 C
and sf 27 C, and that row stays in signoff/pending.

A swing that covers mismatch
----------------------------

The mismatch bench (``make mismatch``) holds lows up to 0.704 V at sf 125 C
and highs down to 1.111 V at fs 125 C on the drawn cells, so
a swing that covers mismatch is about 0.71 / 1.11 V. We ran the study there
too. The inverter passes with a mixed 0.84 / 0.52 um variant (37.39 fJ). No
NAND variant passes the DC check, whatever its threshold. The best,
mixed 0.84 / 0.65 um, leaves Y at 0.776 V with both inputs at 1.11 V at
fs 125 C, and every hvt variant loses the high at sf -40 C with one input at
0.71 V. The XOR was not run at these targets. The stated swing therefore
stays the corner envelope, and the mismatch margin is an open row of
signoff/pending (design review, R4-5).
