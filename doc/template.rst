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

The inverter is the worked example. Both stacks share the A column, and N1
and P1 share the second column, so A runs in poly and neither clock link can.
Between the two clock pads three li1 links run side by side: Y, VPHI going up
from N1's gate and VPHIB going down to P1's gate. Left of the second column
there is room for one stripe beside Y (0.485 to 0.655 um, with Y narrowed to
0.17 um), so one clock link runs there and the other must pass a pad on the
right. A pad contact on the second column sits right of it, because its pad
must keep 0.21 um from the A column, so its li1 reaches x = 1.01 um, and a
stripe of the other net beside it needs x = 1.18 to 1.35 um, past the
keep-out of a three-site cell at 1.295 um. That is why P1's pad drops to
VPHIB in a fourth column. We counted
this and did not draw it. We drew the other arrangement, with each stack
split across its two bands, which needs 1.28 um where three sites leave
1.21 um (below).

zi_mq_inv_1
-----------

The inverter is four sites wide (1.84 um). The pull-down pair (MN, then N1)
sits in the lower nfet band and the pull-up pair (MP, then P1) in the upper
pfet band, both with the shared gate A in the left column, so neither stack
needs a contact on its inner node. Gate A leaves through a pad above the pfet
band, under the A pin. N1 and P1 share the second gate column. N1's gate
reaches a pad in the empty lower pfet band and climbs the third column to the
VPHI track, joining P1's source. P1's gate leaves through a pad under the VPWR
rail and drops to the VPHIB track in the fourth column, which N1's source
reaches from below. Both pfets are hvt, because P1 and MP share one diffusion
with no contact between them and a mixed stack would need 0.36 um between the
gates for hvtp.

The fourth column is why the cell is 10.01 um2, against 7.51 um2 for twice
sky130_fd_sc_hd__inv_1. That miss is listed in signoff/pending.

We also drew the inverter with each series stack split across the two bands
of its kind (P1 in the lower pfet band, MP in the upper one, MN in the lower
nfet band and N1 in the upper one), which keeps an hvt P1 apart from a
standard MP. It passes drc, lvs and abutment in four sites but not in three.
n, VPHIB and VPHI must all pass MP in li1, and MP's two contact stripes with
one more stripe on each side need 1.28 um, where three sites leave 1.21 um
between the 0.085 um edge keep-outs.

zi_mq_nand2_1
-------------

The NAND is four sites wide (1.84 um). All three pfets share one row in the
upper pfet band, in the order p, MPA, Y, MPB, p, P1, VPHI, and all three
nfets one stack in the lower nfet band, in the order Y, MNA, m, MNB, n, N1,
VPHIB. The gates of A, B and the switches then line up in three columns, so
A and B run straight up in poly from the nfets to the pfets and leave through
pads above the row, under their pins. The two p contacts are joined in li1
above the single Y contact, and Y drops down the middle column to the stack.
N1 and P1 share the right column, so the lower pfet band carries their
clocks: N1's gate pad sits low and reaches up the right edge to P1's VPHI
contact and the VPHI track, and P1's gate pad sits higher and drops to the
VPHIB track beside it, together with N1's source. B steps 0.07 um left past
the P1 pad.

The row and the stack are 1.54 um long, so they keep only 0.15 um from the
sides instead of the 0.165 um of the keep-out table. That still leaves
0.30 um to a mirrored copy and 0.295 um to the taps of zi_tap_1, against the
0.27 um of diff/tap.3, and the abutment run holds it to that. The band
heights follow the sizes of the schematic through one variable each at the
top of the generator, and the layout stays clean for nfets up to 0.65 um and
pfets from 0.42 um to 0.84 um.

We could not fit the NAND in three sites. P1, MPA and MPB all meet at the
contacted node p, the n-well holds only two rows of pfets 0.65 um or wider,
and a row of two devices around a contact needs 1.11 um of diffusion where
three sites leave 1.08 um. The cell is 10.01 um2 against 7.51 um2 for twice
sky130_fd_sc_hd__nand2_1, and that miss is listed in signoff/pending.

Standard-threshold data pfets beside the hvt P1 do not fit four sites either.
hvtp.4 keeps an hvt gate 0.36 um from a standard one, so the one row grows to
1.62 um, while four sites leave 1.57 um once each side keeps 0.135 um towards
a mirrored copy (diff/tap.3). Spreading the devices over all four bands fails
too, because li1 can cross the contacted MPA and MPB row only beside its ends,
and n, VPHIB and VPHI all need to cross it (1.88 um against 1.84 um). We drew
such a NAND in five sites (2.30 um) with the row split by a 0.36 um p node,
and it passes drc, lvs and abutment, but the sizing study keeps the NAND hvt
and in four sites.

zi_mq_xor2_1
------------

The XOR is nine sites wide (4.14 um). Its output stage takes the upper half:
the pull-up chain P1, M1, M3, M4, M2 in the upper pfet band and the pull-down
chain M8, M6, M5, M7, N1 in the upper nfet band, with A, AN and BN on gate
columns that both chains share. The two input inverters take the lower half,
pfets above nfets, so that AN and BN leave their drains straight upward to
pads under VPWR and feed the shared columns from below. P1 and PA1 share one
VPHIB column, and A runs as one poly column through all four bands.

The pull-up chain is contacted at every node, so li1 crosses the upper pfet
band only beside its ends. The left end carries VPHI down from P1's source to
the inverters, the right end carries VPHIB up to N1's source. B is the input
left over: M8 and M2 sit at opposite ends of the stage, so their pads in the
gap above the pfets are joined in met1 above the VPHI track. M8's pad could
not sit over P1's end cap with the 0.52 um nfets first drawn, where poly
spacing below and licon.14 above left no room, so it moved left of the chains
next to the A pin strap. We have not tried it again with the present 0.42 um
nfets. Together these cost the two sites over the kit's xor2_1 (22.52 um2
against 17.52 um2).

The pins are A on the left edge, B in the lower right corner and Y on the
output contact of the pull-up chain. A lands on four met1 tracks, B and Y on
two each. The generator takes one width for each band and accepts upper nfets
up to 0.56 um and upper pfets from 0.48 um.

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
