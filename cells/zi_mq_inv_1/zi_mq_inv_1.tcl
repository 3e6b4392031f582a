# zi_mq_inv_1 layout generator (Magic batch)
#
# Each series stack is split across the two bands of its kind, P1 (hvt) in
# the lower pfet band and MP (standard) in the upper one, MN in the lower nfet
# band and N1 in the upper one, so that P1's hvtp stays well clear of MP. Five
# li1 columns cross the middle of the cell, in the order VPHIB, VPHI, p, Y, n,
# and A runs in poly beside P1. The cell needs four sites, because n, VPHIB
# and VPHI all pass MP in li1 (1.28 um at least, where three sites leave
# 1.21 um between the li1 keep-outs).

source [file join [file dirname [info script]] .. .. layout template.tcl]
set params [zi::open_cell [info script]]
set name [dict get $params cell]

# device widths, as in the schematic
set mn_width 0.65
set p1_width 0.65
set mp_width 0.65
set n1_width 0.65

# diffusion edges
set mn_y0 0.315
set mn_y1 [expr {$mn_y0 + $mn_width}]
set p1_y1 2.34
set p1_y0 [expr {$p1_y1 - $p1_width}]
set mp_y0 3.09
set mp_y1 [expr {$mp_y0 + $mp_width}]
set n1_y1 5.125
set n1_y0 [expr {$n1_y1 - $n1_width}]

foreach {device width} [list MN $mn_width P1 $p1_width MP $mp_width N1 $n1_width] {
    if {$width < 0.42 - 1e-6} {
        error "$name: $device of $width um is under the 0.42 um this layout is drawn for"
    }
}
if {$mn_y1 > 0.965 + 1e-6 || $n1_y0 < 4.475 - 1e-6 || $mp_y1 > 3.94 + 1e-6} {
    error "$name: a device is wider than its band"
}
if {$p1_y0 < $zi::nwell_y0 + 0.18 - 1e-6} {
    error "$name: P1 of $p1_width um reaches out of the n-well (diff/tap.8)"
}

# implant bands on Magic's 0.01 um grid
proc grid_down {y} {
    return [expr {floor($y * 100 + 1e-6) / 100.0}]
}
proc grid_up {y} {
    return [expr {ceil($y * 100 - 1e-6) / 100.0}]
}
set nsdm_low [expr {max(0.98, [grid_up [expr {$mn_y1 + 0.125}]])}]
set p1_psdm [list [grid_down [expr {$p1_y0 - 0.125}]] [grid_up [expr {$p1_y1 + 0.125}]]]
set mp_psdm [list [grid_down [expr {$mp_y0 - 0.125}]] [grid_up [expr {$mp_y1 + 0.125}]]]
set nsdm_high [expr {min(4.46, [grid_down [expr {$n1_y0 - 0.125}]])}]

# diffusion
zi::draw ndiff 0.995 $mn_y0 1.675 $mn_y1
zi::draw pdiff 0.395 $p1_y0 1.075 $p1_y1
zi::draw pdiff 0.735 $mp_y0 1.415 $mp_y1
zi::draw ndiff 0.175 $n1_y0 0.985 $n1_y1

# diffusion contacts; the li1 over each column encloses its cuts by 0.08 um
proc contact_li {layer x y0 y1} {
    lassign [zi::cut_column $layer $x $y0 $y1] first last
    return [list [expr {$first - 0.08}] [expr {$last + 0.08}]]
}
lassign [contact_li ndiffc 1.12 $mn_y0 $mn_y1] mn_li0 mn_li1
contact_li ndiffc 1.55 $mn_y0 $mn_y1
lassign [contact_li pdiffc 0.52 $p1_y0 $p1_y1] p1_li0 p1_li1
contact_li pdiffc 0.95 $p1_y0 $p1_y1
lassign [contact_li pdiffc 0.86 $mp_y0 $mp_y1] mp_li0 mp_li1
contact_li pdiffc 1.29 $mp_y0 $mp_y1
lassign [contact_li ndiffc 0.30 $n1_y0 $n1_y1] n1_li0 n1_li1
contact_li ndiffc 0.86 $n1_y0 $n1_y1

# Pad rows. The clock pads keep 0.11 um from the psdm bands (licon.9), and
# the n link clears MP's contacts, with the A pad one li1 pitch above it.
set p1_pad [expr {[lindex $p1_psdm 0] - 0.195}]
set n1_pad [expr {[lindex $mp_psdm 1] + 0.195}]
set n_link [expr {$mp_li1 + 0.17}]
set a_pad [expr {$n_link + 0.425}]
set jog 2.75
if {$n1_pad > $n1_y0 - 0.375 + 1e-6} {
    error "$name: no room for the N1 pad between MP and N1"
}
if {$a_pad + 0.015 > $n1_y0 - 0.075 + 1e-6} {
    error "$name: the A pad link comes within 0.075 um of N1"
}

# pins from the parameter file, checked against the rows they share
set y_pin [dict get $params pins Y]
set a_pin [dict get $params pins A]
if {[dict get $y_pin y1] > $p1_li0 - 0.17 + 1e-6} {
    error "$name: pin Y runs within 0.17 um of P1's contacts"
}
if {[dict get $a_pin y0] < $n_link + 0.34 - 1e-6} {
    error "$name: pin A runs within 0.17 um of the n link"
}

# A: MN gate, up beside P1, across under VPWR into MP and on to its pad
zi::draw poly 1.26 [expr {$mn_y0 - 0.13}] 1.41 [expr {$jog + 0.15}]
zi::draw poly 1.0 $jog 1.41 [expr {$jog + 0.15}]
zi::draw poly 1.0 $jog 1.15 [expr {$a_pad + 0.015}]
zi::draw poly 1.0 [expr {$a_pad - 0.135}] 1.44 [expr {$a_pad + 0.015}]
zi::poly_pad 1.44 $a_pad x x

# P1 and N1 gates down to their pads
zi::draw poly 0.66 $p1_pad 0.81 [expr {$p1_y1 + 0.13}]
zi::poly_pad 0.71 $p1_pad x x
zi::draw poly 0.445 $n1_pad 0.595 [expr {$n1_y1 + 0.13}]
zi::poly_pad 0.52 $n1_pad y y

# channels last, so that no later poly paint covers them
set p1_gate [list 0.66 $p1_y0 0.81 $p1_y1]
set mp_gate [list 1.0 $mp_y0 1.15 $mp_y1]
zi::gate scnfet 1.26 $mn_y0 1.41 $mn_y1
zi::gate scpfethvt {*}$p1_gate
zi::gate scpfet {*}$mp_gate
zi::gate scnfet 0.445 $n1_y0 0.595 $n1_y1

# Neither Magic (for scpfethvt) nor the sign-off deck checks hvtp.4, so we
# keep MP 0.18 um clear of the hvtp that Magic grows 0.18 um around P1, and of
# the cell sides, where a neighbour's hvtp may end.
proc rect_distance {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set dx [expr {max(0.0, $bx0 - $ax1, $ax0 - $bx1)}]
    set dy [expr {max(0.0, $by0 - $ay1, $ay0 - $by1)}]
    return [expr {hypot($dx, $dy)}]
}
lassign $p1_gate x0 y0 x1 y1
set hvtp [list [expr {$x0 - 0.18}] [expr {$y0 - 0.18}] [expr {$x1 + 0.18}] [expr {$y1 + 0.18}]]
lassign $mp_gate x0 y0 x1 y1
set clearance [expr {min([rect_distance $mp_gate $hvtp], $x0, $zi::width - $x1)}]
if {$clearance < 0.18 - 1e-6} {
    error "$name: MP's gate is [format %.3f $clearance] um from hvtp (hvtp.4 needs 0.18 um)"
}

# VPHIB: N1 source down the left edge to the track and P1's pad. The five
# columns start 0.01 um inside the li1 keep-out, so that this column's mcon
# keeps 0.095 um from the edge (ct.2 against a mirrored copy).
zi::draw locali 0.095 [expr {min($p1_pad, $zi::vphib_y) - 0.085}] 0.265 $n1_li1
zi::draw locali 0.095 [expr {$p1_pad - 0.085}] 0.875 [expr {$p1_pad + 0.085}]
zi::draw locali 0.215 $n1_li0 0.385 $n1_li1
zi::cut viali 0.18 $zi::vphib_y

# VPHI: P1 source up to the track and N1's pad
zi::draw locali 0.435 $p1_li0 0.605 [expr {max($n1_pad + 0.165, $zi::vphi_y + 0.085)}]
zi::cut viali 0.52 $zi::vphi_y

# p: P1 drain to MP source, stepping left under VPWR
zi::draw locali 0.865 $p1_li0 1.035 [expr {$zi::vpwr_y + 0.085}]
zi::draw locali 0.775 [expr {$zi::vpwr_y - 0.085}] 0.945 $mp_li1

# Y: MP drain down to the pin and MN drain
zi::pin_stripe $params Y
zi::draw locali 1.035 $mn_li0 1.205 $mn_li1
zi::draw locali 1.205 [expr {[dict get $y_pin y1] - 0.17}] 1.375 $mp_li1

# n: MN source up the right edge, over MP to N1 drain
zi::draw locali 1.465 $mn_li0 1.635 $mn_li1
zi::draw locali 1.545 $mn_li0 1.715 [expr {$n_link + 0.17}]
zi::draw locali 0.775 $n_link 1.715 [expr {$n_link + 0.17}]
zi::draw locali 0.775 $n_link 0.945 $n1_li1

# A pin beside N1
zi::pin_stripe $params A

# ports in schematic order
zi::pin_port $params A
zi::pin_port $params Y
zi::frame_ports

zi::implants [list [list nsdm 0.19 $nsdm_low] [list psdm {*}$p1_psdm] [list psdm {*}$mp_psdm] \
    [list nsdm $nsdm_high 5.25]]
zi::finish $name zi_dbl
zi::write_views $name $out_folder
