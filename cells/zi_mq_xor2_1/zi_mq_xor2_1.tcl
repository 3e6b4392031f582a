# zi_mq_xor2_1 layout generator (Magic batch)
#
# The XOR stage fills the upper half, its pull-up chain in the upper pfet band
# and its pull-down chain in the upper nfet band, with A, AN and BN on gate
# columns shared by both. The two input inverters fill the lower half and send
# AN and BN up to pads under VPWR. Every clock device reaches one clock
# directly and the other over a long strap: VPHI comes down the left from P1's
# source, VPHIB goes up the right (R1) to N1's source.
#
# The cell is nine sites wide, not seven, because li1 can cross the fully
# contacted XOR pull-up band only beside its two ends, and with the 0.52 um
# nfets first drawn M8's pad could not sit over P1's end cap (0.21 um poly
# spacing below it, 0.19 um of licon.14 above), so M8's pad and the A pin
# strap both need room left of the chains. We have not tried that again with
# the present 0.42 um nfets.
#
# Supported widths: upper nfet up to 0.56 um, upper pfet from 0.48 um. The
# four inverter pfets take 0.42 to 0.84 um, hvt or standard, up to the edge of
# the lower pfet band, 0.015 um inside what diff/tap.8 allows. Lower nfets and pfets share the lower gap and
# may add up to 1.43 um (licon.9 + psdm.5a from the clock pads), for example
# 0.65 um nfets beside 0.78 um pfets. Outside these the generator stops with
# an error.

source [file join [file dirname [info script]] .. .. layout template.tcl]
set params [zi::open_cell [info script]]
set name [dict get $params cell]

# device widths, one for each band, and the threshold (hvt or std) of the
# inverter pfets, as in the schematic
set lower_nfet 0.42
set lower_pfet 0.65
set lower_flavour hvt
set upper_pfet 0.84
set upper_nfet 0.42

# Magic device type of each pfet threshold
set pfet_types {hvt scpfethvt std scpfet}
if {![dict exists $pfet_types $lower_flavour]} {
    error "zi_mq_xor2_1: lower pfet flavour '$lower_flavour' is neither hvt nor std"
}
set lower_pfet_type [dict get $pfet_types $lower_flavour]

# band edges
set lower_n0 0.315
set lower_n1 [expr {$lower_n0 + $lower_nfet}]
set lower_p1 2.34
set lower_p0 [expr {$lower_p1 - $lower_pfet}]
set upper_p0 3.09
set upper_p1 [expr {$upper_p0 + $upper_pfet}]
set upper_n1 5.125
set upper_n0 [expr {$upper_n1 - $upper_nfet}]

# Poly contact rows. The upper gap holds the pads of the upper nfet gates
# (M8's sits left of the chain, clear of P1's end cap), the lower gap the
# clock pads of the inverters, the middle the AN, BN and PB1 pads.
set upper_pad [expr {max($upper_p1 + 0.35, 4.28)}]
set m8_pad [expr {max($upper_p1 + 0.475, 4.405)}]
set middle_pad 2.665
set lower_pad [expr {$lower_n1 + 0.275}]
if {$upper_pad + 0.085 > $upper_n0 - 0.19 || $m8_pad + 0.015 > $upper_n0 - 0.075
        || $lower_pad + 0.085 > $lower_p0 - 0.235 + 1e-6} {
    error "zi_mq_xor2_1: these band widths leave no room for the gap pads"
}
set jog [expr {$lower_pad + 0.34}]

zi::in_band "zi_mq_xor2_1 lower nfets" lower_nfet $lower_n0 $lower_n1
zi::in_band "zi_mq_xor2_1 lower pfets" lower_pfet $lower_p0 $lower_p1
zi::in_band "zi_mq_xor2_1 upper pfets" upper_pfet $upper_p0 $upper_p1
zi::in_band "zi_mq_xor2_1 upper nfets" upper_nfet $upper_n0 $upper_n1

if {$lower_pfet < 0.42} {
    error "zi_mq_xor2_1: lower pfets of $lower_pfet um are under the 0.42 um minimum"
}

# contact rows inside the bands, 0.34 um apart
proc cut_rows {first step count} {
    set rows {}
    for {set i 0} {$i < $count} {incr i} {
        lappend rows [expr {$first + $step * $i}]
    }
    return $rows
}
proc cut_count {height} {
    return [expr {int(($height - 0.29) / 0.34 + 1e-6) + 1}]
}
set lower_n_cuts [cut_rows [expr {($lower_n0 + $lower_n1) / 2.0 - 0.17 * ([cut_count $lower_nfet] - 1)}] 0.34 [cut_count $lower_nfet]]
set lower_n_cut [lindex $lower_n_cuts 0]
set upper_n_cuts [cut_rows [expr {($upper_n0 + $upper_n1) / 2.0 - 0.17 * ([cut_count $upper_nfet] - 1)}] 0.34 [cut_count $upper_nfet]]
set upper_n_cut [lindex $upper_n_cuts end]
set lower_p_cuts [cut_rows [expr {$lower_p1 - 0.165}] -0.34 [cut_count $lower_pfet]]
set high_cut [lindex $lower_p_cuts 0]
set upper_p_cuts [cut_rows [expr {$upper_p0 + 0.165}] 0.34 [cut_count $upper_pfet]]
set y_cuts [cut_rows [expr {$upper_p0 + 0.335}] 0.34 [cut_count [expr {$upper_pfet - 0.17}]]]
if {$upper_pfet < 0.48} {
    error "zi_mq_xor2_1: the Y contact of a pfet under 0.48 um cannot clear the q link"
}

# diffusion
zi::draw ndiff 1.075 $lower_n0 3.065 $lower_n1
zi::draw pdiff 0.655 $lower_p0 1.745 $lower_p1
zi::draw pdiff 2.395 $lower_p0 3.485 $lower_p1
zi::draw pdiff 0.655 $upper_p0 3.065 $upper_p1
zi::draw ndiff 0.655 $upper_n0 3.675 $upper_n1

# gate columns that cross more than one band
set cap 0.13
zi::draw poly 0.915 [expr {$lower_pad - 0.135}] 1.065 [expr {$upper_p1 + $cap}]
zi::draw poly 1.335 [expr {$lower_n0 - $cap}] 1.485 [expr {$upper_n1 + $cap}]
zi::draw poly 1.755 [expr {$middle_pad - 0.165}] 1.905 [expr {$upper_n1 + $cap}]
zi::draw poly 2.235 [expr {$middle_pad - 0.165}] 2.385 [expr {$upper_n1 + $cap}]
zi::draw poly 2.655 [expr {$lower_n0 - $cap}] 2.805 [expr {$upper_pad + 0.165}]

# gate columns of one band
zi::draw poly 1.785 [expr {$lower_n0 - $cap}] 1.935 [expr {$lower_n1 + 0.225}]
zi::draw poly 2.205 [expr {$lower_n0 - $cap}] 2.355 [expr {$lower_n1 + 0.225}]
zi::draw poly 3.075 [expr {$lower_p0 - $cap}] 3.225 [expr {$middle_pad + 0.165}]
zi::draw poly 0.915 [expr {$m8_pad - 0.135}] 1.065 [expr {$upper_n1 + $cap}]
zi::draw poly 3.265 [expr {$upper_pad - 0.165}] 3.415 [expr {$upper_n1 + $cap}]

# NA1 and NB1 joined over their VPHIB contact
zi::draw poly 1.785 [expr {$lower_n1 + 0.075}] 2.355 [expr {$lower_n1 + 0.225}]

# MNB led round the BN contact to the B pin
zi::draw poly 2.655 [expr {$lower_n1 + 0.075}] 3.475 [expr {$lower_n1 + 0.225}]
zi::draw poly 3.205 [expr {$lower_n_cut - 0.165}] 3.475 [expr {$lower_n1 + 0.225}]

# lower nfets: AN | MNA (A) | na | NA1 (VPHI) | VPHIB | NB1 (VPHI) | nb | MNB (B) | BN
foreach x {1.41 1.86 2.28 2.73} {
    zi::gate scnfet [expr {$x - 0.075}] $lower_n0 [expr {$x + 0.075}] $lower_n1
}

# lower pfets: VPHI | PA1 (VPHIB) | pa | MPA (A) | AN   and   BN | MPB (B) | pb | PB1 (VPHIB) | VPHI
set hvt_gates {}
set std_gates {}
foreach x {0.99 1.41 2.73 3.15} {
    set gate [list [expr {$x - 0.075}] $lower_p0 [expr {$x + 0.075}] $lower_p1]
    zi::gate $lower_pfet_type {*}$gate
    if {$lower_flavour eq "hvt"} {
        lappend hvt_gates $gate
    } else {
        lappend std_gates $gate
    }
}

# upper pfets: VPHI | P1 (VPHIB) | p | M1 (A) | q | M3 (AN) | Y | M4 (BN) | q | M2 (B) | p
foreach x {0.99 1.41 1.83 2.31 2.73} {
    set gate [list [expr {$x - 0.075}] $upper_p0 [expr {$x + 0.075}] $upper_p1]
    zi::gate scpfethvt {*}$gate
    lappend hvt_gates $gate
}

# Neither Magic (for scpfethvt) nor the sign-off deck checks hvtp.4, so we
# keep standard gates 0.18 um clear of hvtp here. Magic grows hvtp 0.18 um
# around each hvt gate and then only closes gaps, so the box of the hvt gates
# grown by 0.18 um bounds it. A neighbour's hvtp may reach its own edge, as in
# the kit's hd cells, so the cell sides count as hvtp too.
proc rect_distance {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set dx [expr {max(0.0, $bx0 - $ax1, $ax0 - $bx1)}]
    set dy [expr {max(0.0, $by0 - $ay1, $ay0 - $by1)}]
    return [expr {hypot($dx, $dy)}]
}
set hvt_box [list 1e9 1e9 -1e9 -1e9]
foreach gate $hvt_gates {
    lassign $gate x0 y0 x1 y1
    lassign $hvt_box bx0 by0 bx1 by1
    set hvt_box [list [expr {min($bx0, $x0 - 0.18)}] [expr {min($by0, $y0 - 0.18)}] \
        [expr {max($bx1, $x1 + 0.18)}] [expr {max($by1, $y1 + 0.18)}]]
}
foreach gate $std_gates {
    lassign $gate x0 y0 x1 y1
    set clearance [expr {min([rect_distance $gate $hvt_box], $x0, $zi::width - $x1)}]
    if {$clearance < 0.18 - 1e-6} {
        error "zi_mq_xor2_1: standard pfet gate at x $x0 um is [format %.3f $clearance] um from hvtp (hvtp.4 needs 0.18 um)"
    }
}

# upper nfets: n | M8 (B) | r | M6 (A) | Y | M5 (AN) | s | M7 (BN) | n | N1 (VPHI) | VPHIB
foreach x {0.99 1.41 1.83 2.31 3.34} {
    zi::gate scnfet [expr {$x - 0.075}] $upper_n0 [expr {$x + 0.075}] $upper_n1
}

# gate pads
zi::poly_pad 0.78 $lower_pad x x
zi::poly_pad 2.07 $lower_pad y x
zi::poly_pad 3.34 $lower_n_cut y y
zi::poly_pad 1.83 $middle_pad y y
zi::poly_pad 2.31 $middle_pad y y
zi::poly_pad 3.15 $middle_pad y x
zi::poly_pad 0.38 $m8_pad x x
zi::poly_pad 1.41 $upper_pad y y
zi::poly_pad 2.73 $upper_pad y x
zi::poly_pad 3.21 $upper_pad y y
zi::draw poly 0.545 [expr {$m8_pad - 0.135}] 1.065 [expr {$upper_n0 - 0.075}]

# diffusion contacts
foreach x {1.2 2.07 2.94} {
    zi::contact_column ndiffc $x $lower_n_cuts
}
zi::contact_column pdiffc 0.78 [list $high_cut] x
foreach x {1.62 2.52 3.36} {
    zi::contact_column pdiffc $x $lower_p_cuts
}
foreach x {0.78 1.2 1.62 2.52 2.94} {
    zi::contact_column pdiffc $x $upper_p_cuts
}
zi::contact_column pdiffc 2.07 $y_cuts x
foreach x {0.78 1.62 2.52 3.55} {
    zi::contact_column ndiffc $x $upper_n_cuts
}

# A: pad in the upper gap, strap under M8's pad to the pin on the left edge
zi::pin_stripe $params A
zi::draw locali 0.145 3.98 1.495 4.15
zi::draw locali 1.325 3.98 1.495 [expr {$upper_pad + 0.165}]

# B: M8 and M2 pads joined above the VPHI track, MNB led to the pin
zi::mcon_pad 0.38 $m8_pad
zi::mcon_pad 2.73 $upper_pad
zi::draw metal1 0.235 4.165 2.875 4.305
zi::pin_stripe $params B

# Y: pull-up and pull-down outputs on one stripe
zi::pin_stripe $params Y
zi::draw locali 1.535 [expr {$upper_n_cut - 0.165}] 2.155 [expr {$upper_n_cut + 0.005}]

# p, q and n links
zi::mcon_pad 1.2 3.54
zi::mcon_pad 2.94 3.54
zi::draw metal1 1.055 3.515 3.085 3.655
zi::draw locali 1.535 3.0 2.605 3.17
zi::draw locali 1.535 3.0 1.705 $upper_p0
zi::draw locali 2.435 3.0 2.605 $upper_p0
zi::mcon_pad 0.78 $upper_n_cut
zi::mcon_pad 2.52 $upper_n_cut
zi::draw metal1 0.635 [expr {$upper_n_cut + 0.005}] 2.665 5.06

# AN and BN from the inverter drains to the pads under VPWR
zi::draw locali 1.535 $jog 1.705 [expr {$middle_pad + 0.005}]
zi::draw locali 1.535 [expr {$middle_pad - 0.165}] 1.915 [expr {$middle_pad + 0.005}]
zi::draw locali 1.115 $jog 1.705 [expr {$jog + 0.17}]
zi::draw locali 1.115 [expr {$lower_n_cut - 0.165}] 1.285 [expr {$jog + 0.17}]
zi::draw locali 2.435 $jog 2.605 [expr {$middle_pad + 0.005}]
zi::draw locali 2.225 [expr {$middle_pad - 0.165}] 2.605 [expr {$middle_pad + 0.005}]
zi::draw locali 2.435 $jog 3.025 [expr {$jog + 0.17}]
zi::draw locali 2.855 [expr {$lower_n_cut - 0.165}] 3.025 [expr {$jog + 0.17}]

# VPHI: tab from the track onto P1's source, strap down the left to the
# inverters, met1 across to PB1's source and down to the NA1/NB1 pad
zi::cut viali 0.78 3.3
zi::draw metal1 0.665 3.155 0.895 $zi::vphi_y
zi::draw locali 0.695 $high_cut 0.865 $upper_p0
zi::cut viali 0.78 $high_cut
zi::cut viali 2.07 $high_cut
zi::cut viali 3.36 $high_cut
zi::draw metal1 0.635 [expr {$high_cut - 0.115}] 3.505 [expr {$high_cut + 0.115}]
zi::draw locali 1.985 $lower_pad 2.155 [expr {$high_cut + 0.085}]
zi::cut viali 3.21 $upper_pad
zi::draw metal1 3.065 $zi::vphi_y 3.355 [expr {$upper_pad + 0.115}]

# VPHIB: PA1 and P1 from the track, R1 up the right to N1's source and PB1,
# and a tab down onto the NA1/NB1 source
zi::draw locali 0.695 $lower_pad 0.865 1.615
zi::cut viali 0.78 $zi::vphib_y
zi::draw locali 3.465 [expr {$middle_pad - 0.005}] 3.635 [expr {$upper_n_cut + 0.165}]
zi::draw locali 3.065 [expr {$middle_pad - 0.005}] 3.785 [expr {$middle_pad + 0.165}]
zi::draw locali 3.615 1.445 3.785 [expr {$middle_pad + 0.165}]
zi::cut viali 3.7 $zi::vphib_y
zi::cut viali 2.07 [lindex $lower_n_cuts end]
zi::draw metal1 1.955 [expr {[lindex $lower_n_cuts end] - 0.145}] 2.185 $zi::vphib_y

# ports in schematic order
zi::pin_port $params A
zi::pin_port $params B
zi::pin_port $params Y
zi::frame_ports

# implant bands from the diffusion, on Magic's 0.01 um grid
set nsdm_low [expr {max(0.98, ceil(($lower_n1 + 0.125) * 100 - 1e-6) / 100.0)}]
set nsdm_high [expr {min(4.46, floor(($upper_n0 - 0.125) * 100 + 1e-6) / 100.0)}]
set psdm_bands [list \
    [expr {floor(($lower_p0 - 0.125) * 100 + 1e-6) / 100.0}] [expr {ceil(($lower_p1 + 0.125) * 100 - 1e-6) / 100.0}] \
    [expr {floor(($upper_p0 - 0.125) * 100 + 1e-6) / 100.0}] [expr {ceil(($upper_p1 + 0.125) * 100 - 1e-6) / 100.0}]]
zi::implants [list [list nsdm 0.19 $nsdm_low] \
    [list psdm {*}[lrange $psdm_bands 0 1]] [list psdm {*}[lrange $psdm_bands 2 3]] \
    [list nsdm $nsdm_high 5.25]]
zi::finish $name zi_dbl
zi::write_views $name $out_folder
