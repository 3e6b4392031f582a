# zi_mq_nand2_1 layout generator (Magic batch)
#
# All three pfets share one row in the upper pfet band (p | MPA | Y | MPB | p
# | P1 | VPHI) and the three nfets one stack in the lower nfet band (Y | MNA |
# m | MNB | n | N1 | VPHIB), so A and B run straight up in poly and the lower
# pfet band is left for the power-clock drops. Three sites cannot hold the
# cell: P1, MPA and MPB all reach the contacted node p, the n-well has room
# for only two rows of pfets 0.65 um or wider, and a row of two devices
# around a contact takes 1.11 um of diffusion (licon.1 plus licon.11 to each
# gate) where three sites leave at most 1.08 um between the edge keep-outs.

source [file join [file dirname [info script]] .. .. layout template.tcl]
set params [zi::open_cell [info script]]
set name [dict get $params cell]

# device widths, each the height of its band's diffusion
set nfet_width 0.42
set pfet_width 0.65

set nfet_y0 0.315
set nfet_y1 [expr {$nfet_y0 + $nfet_width}]
set pfet_y0 3.09
set pfet_y1 [expr {$pfet_y0 + $pfet_width}]
zi::in_band "$name nfets" lower_nfet $nfet_y0 $nfet_y1
zi::in_band "$name pfets" upper_pfet $pfet_y0 $pfet_y1

# The row and the stack keep 0.15 um from the sides, more than the 0.135 um
# that diff/tap.3 needs against a mirrored copy, so that the four-contact
# pfet row fits in four sites.
set diff_x0 0.15
set diff_x1 1.69
set gates {{0.415 0.565} {0.845 0.995} {1.275 1.425}}

# nfet stack: Y | MNA (A) | m | MNB (B) | n | N1 (VPHI) | VPHIB
zi::draw ndiff $diff_x0 $nfet_y0 $diff_x1 $nfet_y1
lassign [zi::cut_column ndiffc 0.275 $nfet_y0 $nfet_y1] ncut_y0 ncut_y1
zi::cut_column ndiffc 1.565 $nfet_y0 $nfet_y1
set nli_y0 [expr {$ncut_y0 - 0.08}]
set nli_y1 [expr {$ncut_y1 + 0.08}]

# pfet row: p | MPA (A) | Y | MPB (B) | p | P1 (VPHIB) | VPHI
zi::draw pdiff $diff_x0 $pfet_y0 $diff_x1 $pfet_y1
foreach x {0.275 1.135 1.565} {
    zi::cut_column pdiffc $x $pfet_y0 $pfet_y1
}
zi::cut pdiffc 0.705 3.235

# gate ends below the stack and above the row
foreach gate $gates {
    lassign $gate x0 x1
    zi::draw poly $x0 [expr {$nfet_y0 - 0.13}] $x1 $nfet_y1
    zi::draw poly $x0 $pfet_y0 $x1 [expr {$pfet_y1 + 0.13}]
}

# A and B run straight from the nfets to the pfets. B steps 0.07 um left
# past the P1 gate pad, which would otherwise sit 0.14 um from it.
zi::draw poly 0.415 $nfet_y1 0.565 4.415
zi::draw poly 0.845 $nfet_y1 0.995 1.975
zi::draw poly 0.775 1.825 0.995 1.975
zi::draw poly 0.775 1.825 0.925 2.875
zi::draw poly 0.775 2.725 0.995 2.875
zi::draw poly 0.845 2.725 0.995 4.415

# input pads above the pfet row
zi::draw poly 0.185 4.085 0.565 4.415
zi::draw poly 0.785 4.085 1.055 4.415
zi::cut polycont 0.32 4.25
zi::cut polycont 0.92 4.25

# N1 gate pad, low, and P1 gate pad, high, in the one switch column
zi::draw poly 1.275 $nfet_y1 1.425 1.615
zi::draw poly 1.275 1.285 1.655 1.615
zi::cut polycont 1.52 1.45
zi::draw poly 1.275 2.185 1.425 $pfet_y0
zi::draw poly 1.135 2.185 1.425 2.515
zi::cut polycont 1.27 2.35

# channels last, so that no later poly paint covers them
foreach gate $gates {
    lassign $gate x0 x1
    zi::gate scnfet $x0 $nfet_y0 $x1 $nfet_y1
    zi::gate scpfethvt $x0 $pfet_y0 $x1 $pfet_y1
}

# Y: stack contact, pin stripe, shared pfet drain
zi::draw locali 0.19 $nli_y0 0.775 $nli_y1
zi::pin_stripe $params Y
zi::draw locali 0.62 3.07 0.79 3.40

# p: both ends of the row, joined above the Y contact
zi::draw locali 0.19 3.07 0.36 3.74
zi::draw locali 1.05 3.07 1.22 3.74
zi::draw locali 0.19 3.57 1.22 3.74

# VPHIB: stack source and P1 gate, to the track
zi::draw locali 1.095 $nli_y0 1.65 $nli_y1
zi::draw locali 1.095 $nli_y0 1.265 2.515
zi::draw locali 1.185 2.185 1.355 2.515
zi::cut viali 1.18 1.53

# VPHI: P1 source and N1 gate, to the track
zi::draw locali 1.435 1.285 1.605 1.615
zi::draw locali 1.525 1.285 1.695 3.995
zi::draw locali 1.48 3.07 1.65 3.995
zi::cut viali 1.565 3.91

# input pins
zi::pin_stripe $params A
zi::draw locali 0.145 4.085 0.405 4.415
zi::pin_stripe $params B
zi::draw locali 0.835 4.085 1.235 4.415

# ports in schematic order
zi::pin_port $params A
zi::pin_port $params B
zi::pin_port $params Y
zi::frame_ports

set nsdm_top [expr {max(0.98, ceil(($nfet_y1 + 0.125) * 100 - 1e-6) / 100.0)}]
zi::implants [list [list nsdm 0.19 $nsdm_top] {psdm 2.96 4.07}]
zi::finish $name zi_dbl
zi::write_views $name $out_folder
