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

The stated swing is set before any sizing. It was taken as the envelope of
the swing bench on the drawn cells over all fifteen corners, 4 to 400 MHz,
5 fF to max_capacitance, rounded outward to 10 mV, when the bench walked only
the changes of vector that move Y. On the drawn cells the greatest held low
was 0.646 V (zi_mq_nand2_1, sf 125 C, 4 MHz, 5 fF) and the least held high
1.120 V (zi_mq_xor2_1, fs 125 C, 4 MHz, 5 fF), so the study sizes against
0.65 / 1.11 V. The swing bench now also loads Y with 1 fF and with one
zi_mq_inv_1 and walks every change of vector. On the study's sizes it held
lows up to 0.736 V (the NAND, sf 125 C, 1 fF) and highs down to 1.067 V (the
XOR, fs 125 C, one receiver), outside the stated swing, so the drawn cells
were mended outside the study (end of Results).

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
  vectors and readings, 4, 10, 40, 100, 200 and 400 MHz) with 1 fF, 5 fF, the
  cell's max_capacitance and one zi_mq_inv_1 on Y stay beyond the stated
  swing. The inverter is
  driven by copies of itself, the other cells by the chosen inverter.
- With the timing of signoff's logic check where it has no Liberty, as at
  the make-corners points (each input state held 6 ns, the output read 5.4 ns
  into it, 60 ps edges, 2 fF on Y), every node that drives a gate or a pin
  settles beyond the level of its value. The inputs sit at the stated levels
  and walk every change of vector that moves Y, first with VPHI held high,
  then with each change made while VPHI is low and read after VPHI rises.
  On the XOR as first drawn this check reads Y at 1.786 V at sf -40 C where
  the function gives 0, and signoff's logic check on the extracted cell read
  1.751 V where its model gives 0.
- At ss -40 C, where max_capacitance is set, the full-sine bench with the
  cell's present max_capacitance on Y and its inputs at the stated levels
  brings Y to the stated swing as P1 and N1 close, at every VPHI slew of the
  Liberty grid (0.74 to 73.8 ns). A variant that passes keeps the drawn
  cell's max_capacitance. The bench runs the slowest input states of its
  table, and ``-walk`` confirmed them on the chosen XOR only, not on every
  variant.
- For the inverter only, chains of the variant at ss -40 C reach the depth
  rule of the library's chain rows (4 and 2 stages with 5 fF at 200 and
  400 MHz, 2 and 1 with max_capacitance).

Energy is measured as in the energy bench, on the paper's strings (Performance
Analysis of Modified QSERL Circuit, Sections 3.3 and 3.4, and A = 100100... for
the inverter). It counts the cell's own VPHI, VPHIB and VPWR sources and those
of its drivers, per data cycle, and is the mean over the fifteen corners. The
DC check runs on every variant first. Energy runs on every DC passer, and the
other checks then run in order of rising energy until one variant passes them
all, which gives the same answer as checking every variant. For each variant
the settling, full-sine and chain checks go before the swing, which takes the
most runs, and the first that misses ends its turn. The table also reports,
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
0.52 or 0.65 um), and L stays 0.15 um. The groups follow what a layout can
hold. A NAND with standard data pfets beside an hvt P1 does not fit four sites
(Cell template), so the NAND's pull-up stays hvt. The XOR's stage pfets share
one hvt band from 0.55 um, its stage nfets take 0.42 or 0.52 um, and its
complement pfets share the lower pfet band at any of the four widths, all hvt
or all standard, 0.57 um below the stage's hvtp.

Results
-------

The runs are the commands of ``make sizing`` (``tclsh benches/sizing.tcl
-cell NAME``, with ``-workers`` as given) on the study at e01bf2c, whose swing
check loaded Y with 5 fF and max_capacitance only and walked only the changes
of vector that move Y, with the stated 0.65 / 1.11 V as targets and the drawn
zi_mq_inv_1 as the driver. The study has not been run with the present swing
check.
Energy is in fJ per data cycle. Margins are in volts, or in stages for the
depth rule, and a negative one fails. The tables give the cheapest variants
of each kind, the choice, and the sizes drawn before it. A dash is a check
that the study did not run, because an earlier one had already failed or a
cheaper variant had passed.

.. list-table:: zi_mq_inv_1 (36 variants, 29 pass DC; 694 s with 3 workers)
   :header-rows: 1

   * - Pull-up / pull-down
     - Energy
     - Settling
     - Full sine at 14 fF
     - Depth
     - Swing
     - Verdict
   * - standard 0.42 / 0.65
     - 35.31
     - 0.199
     - -0.152 (0.74 ns, rise)
     - \-
     - \-
     - fails full sine
   * - mixed 0.42 / 0.42
     - 35.63
     - 0.236
     - -0.269 (0.74 ns, rise)
     - \-
     - \-
     - fails full sine
   * - standard 0.55 / 0.65
     - 35.90
     - 0.495
     - -0.013 (0.74 ns, rise)
     - \-
     - \-
     - fails full sine
   * - standard 0.65 / 0.65
     - 36.18
     - 0.535
     - 0.174
     - 0
     - -0.060 (fs 125 C, 4 MHz, high)
     - fails swing
   * - hvt 0.65 / 0.42
     - 36.66
     - 0.022
     - -0.188 (0.74 ns, rise)
     - \-
     - \-
     - fails full sine
   * - **mixed 0.65 / 0.65**
     - **36.74**
     - **0.524**
     - **0.040**
     - **0**
     - **0.011 (sf 125 C, 4 MHz, low)**
     - **chosen**
   * - hvt 0.84 / 0.42 (drawn before)
     - 37.35
     - \-
     - \-
     - \-
     - \-
     - passes DC

Every narrow pull-up loses the full-sine rise at ss -40 C with the 14 fF of
max_capacitance, which is what lowered max_capacitance in the earlier trial.
A pull-up of standard pfets only releases Y early as VPHI falls, so its held
high at fs 125 C misses by 50 to 60 mV, and keeping P1 hvt holds it. Every
hvt variant under 0.65 um fails the DC case at sf -40 C, where A at 0.65 V
leaves MN well on against a slow hvt pull-up. The choice draws 0.6 fJ (1.6
percent) less than the sizes drawn before, and holds the depth rule with no
stage to spare, as those did.

We drew the chosen inverter, with each series stack split across the two
bands of its kind so that the hvtp around P1 stays clear of the standard MP,
characterised it and ran ``signoff run signoff/zirad.toml``. After extraction
it fails the depth rule at ss -40 C with max_capacitance at 400 MHz (row
chain_400_max, 0 stages against 1), where the schematic in the study held it
with no stage to spare, and one arcs item, the VPHI-to-Y rise slew at the
73.8 ns slew and 1 fF (the table 17.6 ns, ngspice 164 ns), as in the earlier
trial. The inverter therefore stays at hvt 0.84 / 0.42 um. On those sizes the
study's own procedures give a settling margin of 0.186 V (sf -40 C), a
full-sine margin of 0.048 V at 14 fF and a depth margin of 0, and in the
sign-off runs the extracted cell holds every row within max_capacitance. A
zero margin on the schematic does not carry over to the extracted cell.

.. list-table:: zi_mq_nand2_1 (hvt pull-ups, 12 variants, 6 pass DC; 210 s with 3 workers)
   :header-rows: 1

   * - Pull-up / pull-down
     - Energy
     - Settling
     - Full sine at 9 fF
     - Swing
     - Verdict
   * - **hvt 0.65 / 0.42**
     - **41.97**
     - **0.068**
     - **0.045**
     - **0.007 (fs 125 C, 4 MHz, high)**
     - **chosen, as drawn**
   * - hvt 0.84 / 0.42
     - 42.98
     - \-
     - \-
     - \-
     - passes DC
   * - hvt 0.55 / 0.42
     - \-
     - \-
     - \-
     - \-
     - fails DC (-0.044, sf -40 C, A0B1)

.. list-table:: zi_mq_xor2_1 (hvt stage, 96 variants, 48 pass DC; 1,238 s with 5 workers)
   :header-rows: 1

   * - Stage pull-up / pull-down, complement pull-up / pull-down
     - Energy
     - Settling
     - Full sine at 7.5 fF
     - Swing
     - Verdict
   * - hvt 0.65 / 0.42, standard 0.42 / 0.42
     - 50.42
     - -0.229 (sf -40 C, A0B1, Y)
     - \-
     - \-
     - fails settling
   * - hvt 0.65 / 0.42, hvt 0.65 / 0.42
     - 51.51
     - -0.212 (sf -40 C, A0B1, Y)
     - \-
     - \-
     - fails settling
   * - hvt 0.84 / 0.42, standard 0.42 / 0.42
     - 53.09
     - -0.002 (sf -40 C, A0B1, Y)
     - \-
     - \-
     - fails settling
   * - hvt 0.84 / 0.42, standard 0.55 / 0.42
     - 53.74
     - -0.028 (sf -40 C, A0B1, Y)
     - \-
     - \-
     - fails settling
   * - **hvt 0.84 / 0.42, hvt 0.65 / 0.42**
     - **54.18**
     - **0.008**
     - **0.001**
     - **0.023 (sf 125 C, 4 MHz, low)**
     - **chosen, drawn**
   * - hvt 0.84 / 0.52, hvt 0.42 / 0.42 (drawn before)
     - \-
     - \-
     - \-
     - \-
     - fails DC (-1.133, sf -40 C, A0B0, Y)

The XOR's settling is set by a rising Y at sf -40 C when B rises with A at
0.65 V and VPHI high. The pull-up then runs through M1, whose gate sits at the
stated low, and M4, whose gate BN is still falling, so it needs the widest
stage pfets that the band holds. Every stage of 0.65 um misses by about
0.2 V. The 0.42 um stage nfets settle faster than 0.52 um ones, because M6,
with its gate at 0.65 V, fights the rise. The complements need hvt pull-ups
of at least 0.65 um for the DC case. Standard ones are cheaper, but with the
0.84 um stage they settle 2 to 28 mV short. The choice
holds the full sine at 7.5 fF by only 1 mV on the schematic, and the
full-sine sweep of the extracted cell at ss -40 C gives its max_capacitance
(Load and speed in the datasheet).

The study's choices are:

.. list-table::
   :header-rows: 1

   * - Cell
     - pfets
     - nfets
   * - zi_mq_inv_1
     - hvt 0.84 um (drawn; the study's mixed 0.65 um fails after extraction)
     - 0.42 um
   * - zi_mq_nand2_1
     - hvt 0.65 um (drawn at 0.84 um)
     - 0.42 um (drawn at 0.55 um)
   * - zi_mq_xor2_1, stage
     - hvt 0.84 um
     - 0.42 um
   * - zi_mq_xor2_1, complements
     - hvt 0.65 um
     - 0.42 um

The drawn cells no longer follow these choices. With 1 fF or one
zi_mq_inv_1 on Y, the swing bench put the chosen sizes outside the stated
swing at 125 C, and no variant of the study can hold a light Y, because it
offers neither a load capacitor, nor a second clock finger, nor a longer clock
pfet. The cells were mended outside the study instead. We ran the swing,
full-sine and chain benches over all fifteen corners on the extracted
netlists with the devices edited in, and then drew the result (datasheets,
Devices). zi_mq_inv_1 and zi_mq_nand2_1 now carry an nfet capacitor on Y
(0.5 and 0.56 um2 of gate), P1 in two fingers and a 0.63 um N1. Every pfet of
the NAND is 0.84 um, and its MNA and MNB are 0.55 um. The XOR's stage has P1 in two fingers of L 0.22 um
and a 0.63 um N1. The study has not been run on these sizes.

An earlier version of the study had only the DC and swing checks. It chose a
mixed 0.42 um inverter and an XOR with a 0.65 um stage and standard 0.55 um
complements, and a trial build of those lowered max_capacitance from 13 to
9 fF for the inverter and from 7.5 to 5 fF for the XOR, lowered the depth
rule to 2, 1 and 0 stages, and still failed logic at sf -40 C on settling
time. The settling, full-sine and chain checks come from that trial.

A swing that covers mismatch
----------------------------

The mismatch bench (``make mismatch``) runs 30 seeded samples of the kit's
mismatch models at 4 MHz and 5 fF, at sf 125 C for the lows and fs 125 C for
the highs. Before the swing mend the cells held lows up to 0.723 V
(zi_mq_nand2_1, 15 of 30 samples above 0.65 V) and highs down to 1.106 V
(zi_mq_xor2_1). A swing widened to 0.71 / 1.11 V to cover them had no NAND
variant that passes the DC check of the study, so the stated swing stayed
the corner envelope. On the cells as now drawn, ``make mismatch`` holds every
sample of every cell inside the stated swing (the NAND run on this change, the
inverter and the XOR at 78efc1b, whose cells have not changed since). The
greatest low is 0.644 V and the least high 1.124 V, both zi_mq_inv_1. The bench has
not been run with 1 fF or one receiver on Y, where the corner margins are
smallest, so the mismatch margin at light load stays an open row of
signoff/pending (design review, R4-5).
