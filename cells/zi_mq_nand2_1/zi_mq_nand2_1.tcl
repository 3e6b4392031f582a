# zi_mq_nand2_1 layout generator (Magic batch)
#
# The four pfets share one row in the upper pfet band (VPHI | P1 | p | MPA | Y
# | MPB | p | P1B | VPHI) and the three nfets one stack in the lower nfet band
# (Y | MNA | m | MNB | n | N1 | VPHIB), so A and B run straight up in poly and
# the lower pfet band is left for the pads and power-clock drops. The load
# capacitor XCY sits centred in the upper nfet band, tied to the top VGND rail
# at both ends, and Y reaches its gate through a pad at the left edge.
#
# The pfet row sets the width, not XCY, whose 0.625 x 0.9 um device takes
# only 1.43 um of its band. With N1 on P1B's column the stack's step puts
# 0.325 um between B and P1B, so the row needs at least 2.015 um of diffusion
# against the 1.97 um that five sites leave inside the 0.165 um edge
# keep-outs.

source [file join [file dirname [info script]] .. .. layout template.tcl]
set params [zi::open_cell [info script]]
set name [dict get $params cell]

# device sizes, as in the schematic
set nfet_width 0.55
set n1_width 0.63
set pfet_width 0.84
set cap_width 0.625
set cap_length 0.9

# Diffusion beyond an end gate, between two gates around a contact, and
# where the stack steps up to N1. A step must lie 0.25 um past the wider gate
# (poly.7) and 0.075 um from the narrower gate's end cap (poly.4).
set end 0.265
set gap 0.28
set step_gap 0.325
set end_cap 0.13

# band edges
set nfet_y0 0.315
set nfet_y1 [expr {$nfet_y0 + $nfet_width}]
set n1_y1 [expr {$nfet_y0 + $n1_width}]
set pfet_y0 3.09
set pfet_y1 [expr {$pfet_y0 + $pfet_width}]
set cap_y1 5.125
set cap_y0 [expr {$cap_y1 - $cap_width}]
zi::in_band "$name nfets" lower_nfet $nfet_y0 [expr {max($nfet_y1, $n1_y1)}]
zi::in_band "$name pfets" upper_pfet $pfet_y0 $pfet_y1
zi::in_band "$name XCY" upper_nfet $cap_y0 $cap_y1
if {$n1_width < $nfet_width} {
    error "$name: the stack steps up towards N1"
}

# Gate columns, left to right. P1 keeps the same 0.325 um from A that P1B
# keeps from B, which leaves A and B under their pins.
set row_x0 0.425
set p1_x [expr {$row_x0 + $end}]
set a_x [expr {$p1_x + 0.15 + $step_gap}]
set b_x [expr {$a_x + 0.15 + $gap}]
set p1b_x [expr {$b_x + 0.15 + $step_gap}]
set row_x1 [expr {$p1b_x + 0.15 + $end}]
set stack_x0 [expr {$a_x - $end}]

# contact columns
set vphi_left [expr {$row_x0 + 0.125}]
set p_left [expr {$a_x - 0.165}]
set y_x [expr {$a_x + 0.29}]
set p_right [expr {$b_x + 0.315}]
set vphi_right [expr {$p1b_x + 0.29}]
set y_stack [expr {$a_x - 0.14}]

# nfet stack: Y | MNA (A) | m | MNB (B) | n | N1 (VPHI) | VPHIB
zi::draw ndiff $stack_x0 $nfet_y0 $row_x1 $nfet_y1
zi::draw ndiff [expr {$p1b_x - $step_gap + 0.075}] $nfet_y0 $row_x1 $n1_y1
lassign [zi::cut_column ndiffc $y_stack $nfet_y0 $nfet_y1] ncut_y0 ncut_y1
set vphib_cuts [zi::cut_column ndiffc $vphi_right $nfet_y0 $n1_y1]
set nli_y0 [expr {$ncut_y0 - 0.08}]
set nli_y1 [expr {$ncut_y1 + 0.08}]

# pfet row: VPHI | P1 (VPHIB) | p | MPA (A) | Y | MPB (B) | p | P1B (VPHIB) | VPHI
zi::draw pdiff $row_x0 $pfet_y0 $row_x1 $pfet_y1
foreach x [list $vphi_left $p_left $y_x $p_right $vphi_right] {
    lassign [zi::cut_column pdiffc $x $pfet_y0 $pfet_y1] pcut_y0 pcut_y1
}
set pli_y0 [expr {$pcut_y0 - 0.08}]
set pli_y1 [expr {$pcut_y1 + 0.08}]

# A and B run straight from the nfets to the pfets
foreach x [list $a_x $b_x] {
    zi::draw poly $x [expr {$nfet_y0 - $end_cap}] [expr {$x + 0.15}] [expr {$pfet_y1 + $end_cap}]
}

# Input pads in the lower pfet band, above the P1 pad. A's cut sits 0.05 um
# left of its column to keep the two pads 0.21 um apart.
set input_pad 2.05
zi::poly_pad [expr {$a_x + 0.025}] $input_pad y y
zi::poly_pad [expr {$b_x + 0.075}] $input_pad y y

# P1 drops to a pad on the VPHIB track
zi::draw poly $p1_x $zi::vphib_y [expr {$p1_x + 0.15}] [expr {$pfet_y1 + $end_cap}]
zi::poly_pad [expr {$p1_x + 0.075}] $zi::vphib_y y y

# N1 gate pad, low, and P1B gate pad, high, in the one switch column
set n1_pad 1.35
set p1b_pad 2.60
zi::draw poly $p1b_x [expr {$nfet_y0 - $end_cap}] [expr {$p1b_x + 0.15}] [expr {$n1_pad + 0.135}]
zi::poly_pad $vphi_right $n1_pad x y
zi::draw poly $p1b_x $p1b_pad [expr {$p1b_x + 0.15}] [expr {$pfet_y1 + $end_cap}]
zi::poly_pad [expr {$p1b_x + 0.08}] $p1b_pad x y

# XCY: VGND | XCY (Y) | VGND, centred in the upper nfet band
set cap_x0 [expr {($zi::width - $cap_length) / 2.0 - $end}]
set cap_gate_x0 [expr {$cap_x0 + $end}]
set cap_gate_x1 [expr {$cap_gate_x0 + $cap_length}]
zi::draw ndiff $cap_x0 $cap_y0 [expr {$cap_gate_x1 + $end}] $cap_y1
zi::draw poly $cap_gate_x0 [expr {$cap_y0 - $end_cap}] $cap_gate_x1 [expr {$cap_y1 + $end_cap}]

# Y pad on XCY's gate, left of XCY at the edge keep-out. The 0.57 um between
# the pfet row and XCY cannot hold a pad under XCY (licon.9 with psdm.5a
# below, licon.14 above), so the pad sits beside XCY's diffusion and a poly
# strip runs under its VGND end to the gate. The strip keeps 0.21 um from
# the pfet end caps and 0.075 um from XCY's diffusion (poly.4).
set y_pad_x 0.32
set y_pad_y 4.35
set strip_y0 [expr {$pfet_y1 + $end_cap + 0.21}]
set strip_y1 [expr {$cap_y0 - 0.075}]
if {$y_pad_x + 0.085 + 0.19 > $cap_x0 + 1e-6 || $strip_y1 - $strip_y0 < 0.15 - 1e-6} {
    error "$name: no room for the Y pad beside XCY"
}
zi::draw poly $y_pad_x $strip_y0 [expr {$cap_gate_x0 + 0.15}] $strip_y1
zi::poly_pad $y_pad_x $y_pad_y x x

# channels last, so that no later poly paint covers them
foreach x [list $a_x $b_x] {
    zi::gate scnfet $x $nfet_y0 [expr {$x + 0.15}] $nfet_y1
    zi::gate scpfethvt $x $pfet_y0 [expr {$x + 0.15}] $pfet_y1
}
zi::gate scnfet $p1b_x $nfet_y0 [expr {$p1b_x + 0.15}] $n1_y1
foreach x [list $p1_x $p1b_x] {
    zi::gate scpfethvt $x $pfet_y0 [expr {$x + 0.15}] $pfet_y1
}
zi::gate scnfet $cap_gate_x0 $cap_y0 $cap_gate_x1 $cap_y1

# Y: stack contact, pin stripe, jog under the row, pfet drain, XCY pad
set jog_y0 2.73
set jog_y1 [expr {$jog_y0 + 0.17}]
zi::draw locali 0.145 $nli_y0 [expr {$y_stack + 0.085}] $nli_y1
zi::pin_stripe $params Y
zi::draw locali 0.145 $jog_y0 [expr {$y_x + 0.085}] $jog_y1
zi::draw locali [expr {$y_x - 0.085}] $jog_y0 [expr {$y_x + 0.085}] [expr {$y_pad_y + 0.085}]
zi::draw locali [expr {$y_pad_x - 0.085}] [expr {$y_pad_y - 0.085}] [expr {$y_x + 0.085}] [expr {$y_pad_y + 0.085}]

# p: both inner contacts, joined in met1 over the Y contact
set p_strap 3.45
foreach x [list $p_left $p_right] {
    zi::draw locali [expr {$x - 0.085}] $pli_y0 [expr {$x + 0.085}] $pli_y1
    zi::mcon_pad $x $p_strap
}
zi::draw metal1 [expr {$p_left - 0.145}] [expr {$p_strap - 0.115}] [expr {$p_right + 0.145}] [expr {$p_strap + 0.115}]

# VPHI, left: P1's source to the track, under the Y pad. The drop keeps
# its mcon 0.105 um from the edge, half the ct.2 spacing to a mirrored copy.
set vphi_drop 0.19
zi::draw locali [expr {$vphi_left - 0.085}] $pli_y0 [expr {$vphi_left + 0.085}] $pli_y1
zi::draw locali [expr {$vphi_drop - 0.085}] 3.07 [expr {$vphi_left + 0.085}] 3.40
zi::draw locali [expr {$vphi_drop - 0.085}] 3.07 [expr {$vphi_drop + 0.085}] [expr {$zi::vphi_y + 0.085}]
zi::cut viali $vphi_drop $zi::vphi_y

# VPHI, right: P1B's source and N1's gate, up the right edge to the track
set li_right [expr {$zi::width - 0.085}]
zi::draw locali [expr {$vphi_right - 0.085}] 3.07 [expr {$vphi_right + 0.085}] [expr {$zi::vphi_y + 0.085}]
zi::cut viali $vphi_right $zi::vphi_y
zi::draw locali [expr {$vphi_right - 0.085}] 3.07 $li_right 3.40
zi::draw locali [expr {$li_right - 0.17}] [expr {$n1_pad - 0.165}] $li_right 3.40
zi::draw locali $vphi_right [expr {$n1_pad - 0.165}] $li_right [expr {$n1_pad + 0.165}]

# VPHIB: stack source and P1B gate to the track, P1 gate on it
set vphib_x [expr {$p1b_x - 0.06}]
zi::draw locali [expr {$vphi_right - 0.085}] $nli_y0 [expr {$vphi_right + 0.085}] [expr {[lindex $vphib_cuts 1] + 0.08}]
zi::draw locali [expr {$vphib_x - 0.085}] $nli_y0 [expr {$vphi_right + 0.085}] $nli_y1
zi::draw locali [expr {$vphib_x - 0.085}] $nli_y0 [expr {$vphib_x + 0.085}] [expr {$p1b_pad + 0.165}]
zi::draw locali [expr {$vphib_x - 0.085}] [expr {$p1b_pad - 0.165}] [expr {$p1b_x + 0.165}] [expr {$p1b_pad + 0.165}]
zi::cut viali $vphib_x $zi::vphib_y
zi::cut viali [expr {$p1_x + 0.075}] $zi::vphib_y

# XCY: both ends to the top VGND rail through met1 tabs. One cut at each
# end, because two do not keep licon.5c in 0.625 um. The mcon stays 0.19 um
# from the rail contacts that zi_tap_1 centres on the edge of the next row.
set vgnd_cut [expr {$cap_y1 - 0.145}]
foreach x [list [expr {$cap_x0 + 0.125}] [expr {$cap_gate_x1 + 0.14}]] {
    zi::cut ndiffc $x $vgnd_cut
    zi::draw locali [expr {$x - 0.085}] [expr {$vgnd_cut - 0.165}] [expr {$x + 0.085}] 5.165
    zi::mcon_pad $x 5.08
    zi::draw metal1 [expr {$x - 0.145}] 5.08 [expr {$x + 0.145}] $zi::cell_height
}

# input pins
zi::pin_stripe $params A
zi::pin_stripe $params B

# ports in schematic order
zi::pin_port $params A
zi::pin_port $params B
zi::pin_port $params Y
zi::frame_ports

set nsdm_low [expr {max(0.98, ceil(($n1_y1 + 0.125) * 100 - 1e-6) / 100.0)}]
set nsdm_high [expr {min(4.46, floor(($cap_y0 - 0.125) * 100 + 1e-6) / 100.0)}]
zi::implants [list [list nsdm 0.19 $nsdm_low] {psdm 2.96 4.07} [list nsdm $nsdm_high 5.25]]
zi::finish $name zi_dbl
zi::write_views $name $out_folder
