Cell template
=============

Every ZIRAD cell is drawn on one double-height template, so that any two cells
abut in either orientation and sit on the sky130_fd_sc_hd rows with the kit's
own cells. A cell is 5.44 um high (16 met1 pitches of 0.34 um) and a whole
number of 0.46 um sites wide, on the site zi_dbl. The generators in cells/
draw on the procedures in layout/template.tcl, and every cell reads its width
and signal pins from its own parameter file (cells/NAME/NAME.params), which
layout/params.tcl checks before anything is drawn.

Rails, tracks and bands
-----------------------

The rows of the template, in the unflipped cell (um):

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Feature
     - y
     - Notes
   * - VGND rail, met1
     - -0.24 to 0.24
     - shared with the row below
   * - Lower nfet band
     - 0.3 to 0.965
     - nsdm band 0.19 to 0.98
   * - VPHIB track, met1
     - 1.415 to 1.645
     - on the met1 track at 1.53
   * - n-well
     - 1.305 to 4.135
     - overhangs each side by 0.19
   * - Lower pfet band
     - 1.5 to 2.35
     -
   * - VPWR rail, met1
     - 2.48 to 2.96
     - the n-well tap of zi_tap_1 lies under it
   * - Upper pfet band
     - 3.09 to 3.94
     - psdm band 2.96 to 4.07
   * - VPHI track, met1
     - 3.795 to 4.025
     - on the met1 track at 3.91
   * - Upper nfet band
     - 4.475 to 5.14
     -
   * - VGND rail, met1
     - 5.2 to 5.68
     - shared with the row above

The tracks mirror about VPWR, so a row flipped about x has VPHI at 1.53 and
VPHIB at 3.91. All cells of one row share its orientation, so the tracks still
line up. Every cell carries both tracks and all three rails across its full
width, including cells that use neither power clock (zi_tap_1).

Implants are drawn as full-width bands through Magic's MASKHINTS properties,
so that neighbours merge instead of leaving an implant sliver under the
0.38 um spacing. Magic reads the hints in 0.01 um steps, so band edges must
lie on that grid. A 5 nm notch between a hint and the implant that Magic grows
from the diffusion is enough to fail the kit's psdm.1 rule.

Pins
----

Signal pins are vertical li1 stripes at least 0.17 um wide, centred on
x = 0.23 + 0.46 k, and tall enough to offer the router several free met1
tracks. A contact may widen a stripe locally. VPHI and VPHIB are pins on their
tracks with LEF USE CLOCK, and VPWR and VGND are the power and ground pins.

Keep-outs at the cell edges
---------------------------

These distances are what lets a cell meet any other cell, itself mirrored, and
the rows above and below without a DRC error. They come from the kit's rules,
and the implant, tap and contact entries from failures seen in the abutment
runs of signoff on zi_mq_inv_1 and zi_tap_1.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Layer
     - Distance (um)
     - Reason
   * - Diffusion from the left and right edges
     - 0.165
     - zi_tap_1 keeps its taps 0.145 from its edges, and diff/tap.3 needs 0.27
   * - Poly from the left and right edges
     - 0.105
     - poly spacing of 0.21 against a mirrored neighbour
   * - Poly contact from the left and right edges
     - 0.235
     - npc grows 0.1 around it and needs 0.27 to the neighbour's
   * - li1 from the left and right edges
     - 0.085
     - li1 spacing of 0.17
   * - li1 from the top and bottom edges
     - 0.255
     - zi_tap_1 centres its rail contacts on the edge, so its li1 reaches 0.085 into the next row
   * - Poly contact from pfet diffusion
     - 0.235
     - licon.9 with psdm.5a, stricter than the 0.19 of licon.14

Arranging a cell over the four bands
------------------------------------

Every device sits in one of the four bands of the table above, and the
generators stop with an error when a device leaves its band (``zi::in_band``
in layout/template.tcl). The width of a cell then follows from what has to
cross its middle side by side. Between the 0.085 um li1 keep-outs, three
sites leave 1.21 um, which holds at most four li1 stripes at the 0.34 um
pitch, and each gate column adds poly that a poly contact must keep 0.21 um
from. We arrange a new cell in this order:

1. Put each clock device next to the track that its source needs (P1 near
   VPHI, N1 near VPHIB), so that the source reaches its track with a short
   li1 drop.
2. Count the long links. Each clock device's gate must reach the other
   track, the output must join the pull-up and pull-down, and every input
   must reach its gates. A link in poly costs a gate column, and a link in
   li1 costs a stripe.
3. Share gate columns between devices of one input, because one poly column
   is then the whole link.
4. Find the level at which most links run side by side. Its stripes, gate
   columns and poly contacts set the width.

The inverter is the worked example. N1 ends the nfet stack next to its VPHIB
contact, and P1 sits in the upper pfet band, which the VPHI track crosses,
drawn as two fingers (P1 and P1B) around one source contact, so both sources
reach their tracks with a short drop. MN and MP share the A column, with A's
pad between them, so A is one poly column. Four long links remain: Y from the
drains of MN and MP up to the load capacitor CY, p from MP up to the P1
fingers, VPHI from N1's gate up to the middle P1 contact, and VPHIB from N1's
source up to the P1 gate pad under VPWR. All four cross the level between MP
and the P1 row, where they run as li1 stripes side by side (Y on the left
edge, p over MP's right contact, then VPHI and VPHIB), and four sites hold
them. The right p contact is reached in met1, across the VPHI link. In this
cell CY alone already rules out three sites (below).

zi_mq_inv_1
-----------

The inverter is four sites wide (1.84 um). The pull-down stack (MN, then N1)
sits in the lower nfet band and MP alone in the lower pfet band, both on the
A column, whose pad lies between them. P1 is drawn as two fingers that share
the upper pfet band in the order p, P1, VPHI, P1B, p. Their common source
reaches the VPHI track from the middle contact, which also takes N1's gate
from below. Their gates are joined in poly under the row and drop from a pad
under VPWR to the VPHIB track beside N1's source. MP's p contact runs straight
up in li1 to the left P1 contact, and the two p contacts are joined in met1
between the VPWR rail and the VPHI track. The load capacitor CY fills the
upper nfet band, with its gate pad on the Y pin and both ends tied up to the
top VGND rail. All three pfets are hvt, as the sizing study chose.

N1 is 0.63 um wide against 0.42 um for MN, so the stack's diffusion widens
0.25 um before N1's gate (poly.7). N1's pad sits right of MP, 0.235 um from
its diffusion.

CY sets the width. Its 0.5 um2 of gate needs at least 0.75 um of channel in
the 0.665 um high band, which with a contact at each end is 1.28 um of
diffusion, and three sites leave 1.08 um between the edge keep-outs. Here the
diffusion keeps only 0.15 um from the sides instead of the 0.165 um of the
keep-out table. That still leaves 0.30 um to a mirrored copy and 0.295 um to
the taps of zi_tap_1, against the 0.27 um of diff/tap.3. The cell is
10.01 um2 against 7.51 um2 for twice sky130_fd_sc_hd__inv_1, and that miss is
listed in signoff/pending.

Before CY was added, we also drew the inverter with each series stack split
across the two bands of its kind (P1 in the lower pfet band, MP in the upper
one, MN in the lower nfet band and N1 in the upper one), which keeps an hvt P1
apart from a standard MP. It passed drc, lvs and abutment in four sites but
not in three. That arrangement puts N1 in the upper nfet band, which CY now
fills.

zi_mq_nand2_1
-------------

The NAND is six sites wide (2.76 um). The four pfets share one row in the
upper pfet band, in the order VPHI, P1, p, MPA, Y, MPB, p, P1B, VPHI, and the
three nfets one stack in the lower nfet band, in the order Y, MNA, m, MNB, n,
N1, VPHIB. A and B run straight up in poly from the nfets to the pfets and
leave through pads in the lower pfet band, under their pins, so that band
holds only pads and the power-clock drops. P1's gate drops to a pad on the
VPHIB track, and its source reaches the VPHI track at the left edge. P1B and
N1 share the right column. N1's gate pad sits low and reaches up the right
edge to P1B's VPHI contact and the track, and P1B's gate pad sits higher and
drops to the VPHIB track together with N1's source. The two inner p contacts
are joined in met1 over the Y contact.

The load capacitor CY (XCY in the schematic), 0.625 by 0.9 um, sits centred
in the upper nfet band, with both ends tied up to the top VGND rail through
met1 tabs. Y runs from the stack contact up the pin stripe on the left edge,
jogs under the row to the pfet drain and climbs to a pad at the left edge,
beside CY's diffusion. The 0.57 um between the pfet row and CY cannot hold a
poly contact (licon.9 with psdm.5a below, licon.14 above), so a poly strip
runs from the pad under CY's left VGND contact to the gate, 0.21 um above the
pfet end caps and 0.075 um below CY's diffusion.

Every pfet is 0.84 um wide, so the row has no step. N1 is 0.63 um against
0.55 um for MNA and MNB, so the stack steps up towards N1. The step lies
0.25 um past N1's gate (poly.7) and 0.075 um from MNB's end cap (poly.4). The
generator takes the sizes of the schematic at its top, and it stops with an
error if the stack steps the other way or if the Y pad has no room beside CY.

The pfet row sets the width. N1 shares P1B's column, so the stack's step puts
0.325 um between B and P1B, and the row needs at least 2.015 um of
diffusion, more than the 1.97 um that five sites leave inside the edge
keep-outs. P1 keeps the same gap from A, which keeps A and B under their pins.
The cell is 15.01 um2 against 7.51 um2 for twice sky130_fd_sc_hd__nand2_1,
and that miss is listed in signoff/pending.

zi_mq_xor2_1
------------

The XOR is ten sites wide (4.60 um). Its output stage takes the upper half:
the pull-up chain P1, M1, M3, M4, M2, P1B in the upper pfet band and the
pull-down chain M8, M6, M5, M7, N1 in the upper nfet band, with A, AN and BN
on gate columns that both chains share. The two input inverters take the
lower half, pfets above nfets, so that AN and BN leave their drains straight
upward to pads under VPWR and feed the shared columns from below. A runs as
one poly column through all four bands.

P1 is drawn as two fingers at the two ends of the pull-up chain, each on the
VPHIB column of one inverter (P1 above PA1, P1B above PB1) and each with its
own VPHI contact. The fingers keep the outer edges of those columns, so their
0.22 um gates grow the chain outward. The chain is contacted at every node,
so li1 crosses the upper pfet band only beside its ends. The left end carries
VPHI down from P1's source to the inverters. At the right end P1B's source
runs straight up to N1's pad, and VPHIB goes up the right edge (R1) to N1's
source. B is the input left over: M8 and M2 sit at opposite ends of the
stage, so their pads in the gap above the pfets are joined in met1 above the
VPHI track. M8's pad sits left of the chains, next to the A pin strap,
because with the 0.52 um nfets first drawn it could not sit over P1's end cap
(poly spacing below and licon.14 above left no room).

Those two constraints set the former nine sites. P1B and its VPHI contact add
half a site on the right. N1 at 0.63 um cannot take its pad under its own
diffusion (licon.14 against the psdm band), so the pad sits over P1B's end
cap, 0.19 um under the upper nfet diffusion, and N1 follows it to the right.
The diffusion widens for N1 at a step 0.19 um from the pad cut, and N1 starts
0.25 um beyond the step (poly.7). Nine sites would need another 0.34 um off
the right end of the upper nfet diffusion. The cell is 25.02 um2 against
17.52 um2 for twice sky130_fd_sc_hd__xor2_1, and that miss is listed in
signoff/pending.

The upper nsdm band is drawn from under N1's step. Magic's own nsdm around
the step stops 0.13 um short of the right edge and fails nsdm.1 against a
mirrored neighbour.

The pins are A on the left edge, B in the lower right corner and Y on the
output contact of the pull-up chain. A lands on four met1 tracks, B and Y on
two each. The generator takes one width for each band and the sizes of the
stage's clock devices. It accepts upper nfets up to 0.44 um, N1 up to 0.63 um
and upper pfets from 0.48 to 0.84 um, all limited by N1's pad.

The four pfets of the input inverters (PA1, MPA, PB1 and MPB) share one width
and one threshold, hvt or standard, both set at the top of the generator. The
band hangs down from under VPWR, so its width runs from 0.42 um to 0.84 um,
where the lower pfet band ends at 1.5 um, 0.015 um inside the n-well edge
that diff/tap.8 allows. The lower nfets and pfets share the gap between
them, and their widths may add up to 1.43 um before the clock pads come too
close to the pfet diffusion (licon.9 + psdm.5a). For example, 0.65 um nfets fit beside pfets up to 0.78 um.

With standard inverter pfets the stage keeps its hvt pfets, and hvtp.4 wants
0.18 um between the hvtp they carry and any standard gate. Neither Magic nor
the sign-off deck checks that rule for these devices, so the generator checks
it itself and stops with an error. Magic grows hvtp 0.18 um around each hvt
gate, which puts the stage's hvtp edge 0.57 um above the inverter gates at
every width.

zi_tap_1
--------

The tap is one site wide. It holds a substrate tap under each VGND rail and an
n-well tap under VPWR, each contacted up to its rail. The rail contacts are
centred on the top and bottom edges, so that a tap meets the mirrored tap of
the next row contact on contact instead of 0.07 um apart. Row cells rely on
zi_tap_1 for their wells and substrate, because the kit has no tap for the
zi_dbl site.
