# zi_mq_xor2_1 layout generator (Magic batch)
#
# The XOR stage fills the upper half, its pull-up chain in the upper pfet band
# and its pull-down chain in the upper nfet band, with A, AN and BN on gate
# columns shared by both. The two input inverters fill the lower half and send
# AN and BN up to pads under VPWR. P1 is drawn as two fingers at the two ends
# of the pull-up chain, each on the VPHIB column of one inverter (P1 above PA1,
# P1B above PB1) and each with its own VPHI contact. VPHI comes down the left
# from P1's source, and P1B's source runs straight up to N1's pad. VPHIB goes
# up the right (R1) to N1's source.
#
# The cell is ten sites wide. The old nine were set by the pull-up band,
# where li1 can cross the fully contacted chain only beside its ends, and by
# M8's pad and the A strap left of the chains. P1B and its VPHI contact add
# half a site on the right. N1 at 0.63 um cannot take its pad under its own
# diffusion (licon.14 against the psdm band), so the pad sits over P1B's end
# cap and N1 follows it to the right. Nine sites would need another 0.34 um
# off the right end of the upper nfet diffusion.
#
# Supported widths: upper nfet up to 0.44 um, N1 up to 0.63 um and upper pfet
# from 0.48 to 0.84 um, all set by N1's pad. The four inverter pfets take 0.42
# to 0.84 um, hvt or standard, up to the edge of the lower pfet band, 0.015 um
# inside what diff/tap.8 allows. Lower nfets and pfets share the lower gap and
# may add up to 1.43 um (licon.9 + psdm.5a from the clock pads), for example
# 0.65 um nfets beside 0.78 um pfets. Outside these the generator stops with
# an error.

source [file join [file dirname [info script]] .. .. layout template.tcl]
set params [zi::open_cell [info script]]
set name [dict get $params cell]

# device sizes, as in the schematic: one width for each band, the threshold
# (hvt or std) of the inverter pfets, and the clock devices of the stage
set lower_nfet 0.42
set lower_pfet 0.65
set lower_flavour hvt
set upper_pfet 0.84
set upper_nfet 0.42
set clock_pfet_length 0.22
set clock_nfet 0.63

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
set clock_n0 [expr {$upper_n1 - $clock_nfet}]

# Poly contact rows. The upper gap holds the pads of the upper nfet gates
# (M8's sits left of the chain, clear of P1's end cap, and N1's over P1B's),
# the lower gap the clock pads of the inverters, the middle the AN, BN and
# PB1 pads.
set upper_pad [expr {max($upper_p1 + 0.35, 4.28)}]
set m8_pad [expr {max($upper_p1 + 0.475, 4.405)}]
set middle_pad 2.665
set lower_pad [expr {$lower_n1 + 0.275}]
if {$upper_pad + 0.085 > $upper_n0 - 0.19 || $m8_pad + 0.015 > $upper_n0 - 0.075
        || $lower_pad + 0.085 > $lower_p0 - 0.235 + 1e-6} {
    error "zi_mq_xor2_1: these band widths leave no room for the gap pads"
}
set jog [expr {$lower_pad + 0.34}]

# Columns at the ends of the pull-up chain and right of it. P1 and P1B keep
# the outer edges of the PA1 and PB1 columns that they share, so a longer
# clock pfet grows the chain outward. N1's pad sits on P1B's VPHI column at
# M8's height, clear of P1B's end cap below and 0.19 um (licon.14) under the
# upper nfet diffusion. Its poly strap to N1 runs 0.075 um (poly.4) under the
# step where the diffusion widens for N1, the step keeps 0.19 um from the pad
# cut, and N1 starts 0.25 um (poly.7) beyond the step.
set p1_x0 [expr {1.065 - $clock_pfet_length}]
set p1b_x1 [expr {3.075 + $clock_pfet_length}]
set vphi_left [expr {$p1_x0 - 0.135}]
set vphi_right [expr {$p1b_x1 + 0.135}]
set n1_pad_x $vphi_right
set n1_pad_y $m8_pad
set n1_strap_y0 [expr {$n1_pad_y - 0.135}]
set n1_strap_y1 [expr {$clock_n0 - 0.075}]
set clock_step [expr {$n1_pad_x + 0.275}]
set n1_x0 [expr {$clock_step + 0.25}]
set n1_x1 [expr {$n1_x0 + 0.15}]
set vphib_x [expr {$n1_x1 + 0.135}]
if {$n1_pad_y + 0.275 > $upper_n0 + 1e-6 || $n1_strap_y1 - $n1_strap_y0 < 0.15 - 1e-6} {
    error "zi_mq_xor2_1: these band widths leave no room for N1's pad over P1B"
}

zi::in_band "zi_mq_xor2_1 lower nfets" lower_nfet $lower_n0 $lower_n1
zi::in_band "zi_mq_xor2_1 lower pfets" lower_pfet $lower_p0 $lower_p1
zi::in_band "zi_mq_xor2_1 upper pfets" upper_pfet $upper_p0 $upper_p1
zi::in_band "zi_mq_xor2_1 upper nfets" upper_nfet $upper_n0 $upper_n1
zi::in_band "zi_mq_xor2_1 N1" upper_nfet $clock_n0 $upper_n1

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
zi::draw pdiff [expr {$vphi_left - 0.145}] $upper_p0 [expr {$vphi_right + 0.145}] $upper_p1
zi::draw ndiff 0.655 $upper_n0 [expr {$vphib_x + 0.145}] $upper_n1
zi::draw ndiff $clock_step $clock_n0 [expr {$vphib_x + 0.145}] $upper_n1

# gate columns that cross more than one band
set cap 0.13
zi::draw poly 0.915 [expr {$lower_pad - 0.135}] 1.065 $middle_pad
zi::draw poly $p1_x0 $middle_pad 1.065 [expr {$upper_p1 + $cap}]
zi::draw poly 1.335 [expr {$lower_n0 - $cap}] 1.485 [expr {$upper_n1 + $cap}]
zi::draw poly 1.755 [expr {$middle_pad - 0.165}] 1.905 [expr {$upper_n1 + $cap}]
zi::draw poly 2.235 [expr {$middle_pad - 0.165}] 2.385 [expr {$upper_n1 + $cap}]
zi::draw poly 2.655 [expr {$lower_n0 - $cap}] 2.805 [expr {$upper_pad + 0.165}]

# gate columns of one band
zi::draw poly 1.785 [expr {$lower_n0 - $cap}] 1.935 [expr {$lower_n1 + 0.225}]
zi::draw poly 2.205 [expr {$lower_n0 - $cap}] 2.355 [expr {$lower_n1 + 0.225}]
zi::draw poly 3.075 [expr {$lower_p0 - $cap}] 3.225 $middle_pad
zi::draw poly 3.075 $middle_pad $p1b_x1 [expr {$upper_p1 + $cap}]
zi::draw poly 0.915 [expr {$m8_pad - 0.135}] 1.065 [expr {$upper_n1 + $cap}]
zi::draw poly $n1_x0 $n1_strap_y0 $n1_x1 [expr {$upper_n1 + $cap}]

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

# upper pfets: VPHI | P1 (VPHIB) | p | M1 (A) | q | M3 (AN) | Y | M4 (BN) | q | M2 (B) | p | P1B (VPHIB) | VPHI
set upper_gates [list [list $p1_x0 1.065] [list 3.075 $p1b_x1]]
foreach x {1.41 1.83 2.31 2.73} {
    lappend upper_gates [list [expr {$x - 0.075}] [expr {$x + 0.075}]]
}
foreach span $upper_gates {
    set gate [list [lindex $span 0] $upper_p0 [lindex $span 1] $upper_p1]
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
foreach x {0.99 1.41 1.83 2.31} {
    zi::gate scnfet [expr {$x - 0.075}] $upper_n0 [expr {$x + 0.075}] $upper_n1
}
zi::gate scnfet $n1_x0 $clock_n0 $n1_x1 $upper_n1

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
zi::poly_pad $n1_pad_x $n1_pad_y x y
zi::draw poly $n1_pad_x $n1_strap_y0 $n1_x1 $n1_strap_y1
zi::draw poly 0.545 [expr {$m8_pad - 0.135}] 1.065 [expr {$upper_n0 - 0.075}]

# diffusion contacts
foreach x {1.2 2.07 2.94} {
    zi::contact_column ndiffc $x $lower_n_cuts
}
zi::contact_column pdiffc 0.78 [list $high_cut] x
foreach x {1.62 2.52 3.36} {
    zi::contact_column pdiffc $x $lower_p_cuts
}
foreach x [list $vphi_left 1.2 1.62 2.52 2.94 $vphi_right] {
    zi::contact_column pdiffc $x $upper_p_cuts
}
zi::contact_column pdiffc 2.07 $y_cuts x
foreach x {0.78 1.62 2.52} {
    zi::contact_column ndiffc $x $upper_n_cuts
}
set clock_n_cuts [cut_rows [expr {($clock_n0 + $upper_n1) / 2.0 - 0.17 * ([cut_count $clock_nfet] - 1)}] 0.34 [cut_count $clock_nfet]]
zi::contact_column ndiffc $vphib_x $clock_n_cuts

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
zi::cut viali $vphi_left 3.3
zi::draw metal1 [expr {$vphi_left - 0.115}] 3.155 [expr {$vphi_left + 0.115}] $zi::vphi_y
zi::draw locali [expr {$vphi_left - 0.085}] $high_cut [expr {$vphi_left + 0.085}] $upper_p0
zi::cut viali 0.78 $high_cut
zi::cut viali 2.07 $high_cut
zi::cut viali 3.36 $high_cut
zi::draw metal1 0.635 [expr {$high_cut - 0.115}] 3.505 [expr {$high_cut + 0.115}]
zi::draw locali 1.985 $lower_pad 2.155 [expr {$high_cut + 0.085}]

# P1B's source straight up to the track and on to N1's pad
zi::cut viali $vphi_right $zi::vphi_y
zi::draw locali [expr {$vphi_right - 0.085}] $upper_p0 [expr {$vphi_right + 0.085}] $n1_pad_y

# VPHIB: PA1 and P1 from the track, R1 up the right to N1's source and to
# the PB1 and P1B pad, and a tab down onto the NA1/NB1 source
zi::draw locali 0.695 $lower_pad 0.865 1.615
zi::cut viali 0.78 $zi::vphib_y
zi::draw locali [expr {$vphib_x - 0.085}] [expr {$zi::vphib_y - 0.085}] [expr {$vphib_x + 0.085}] [lindex $clock_n_cuts 0]
zi::draw locali 3.065 [expr {$middle_pad - 0.005}] [expr {$vphib_x + 0.085}] [expr {$middle_pad + 0.165}]
zi::cut viali $vphib_x $zi::vphib_y
zi::cut viali 2.07 [lindex $lower_n_cuts end]
zi::draw metal1 1.955 [expr {[lindex $lower_n_cuts end] - 0.145}] 2.185 $zi::vphib_y

# ports in schematic order
zi::pin_port $params A
zi::pin_port $params B
zi::pin_port $params Y
zi::frame_ports

# implant bands from the diffusion, on Magic's 0.01 um grid
set nsdm_low [expr {max(0.98, ceil(($lower_n1 + 0.125) * 100 - 1e-6) / 100.0)}]

# The upper nsdm band starts under N1's step. Magic's own nsdm round the step
# stops 0.13 um short of the right edge and fails nsdm.1 against a mirrored
# neighbour.
set nsdm_high [expr {min(4.46, floor(($clock_n0 - 0.125) * 100 + 1e-6) / 100.0)}]
set psdm_bands [list \
    [expr {floor(($lower_p0 - 0.125) * 100 + 1e-6) / 100.0}] [expr {ceil(($lower_p1 + 0.125) * 100 - 1e-6) / 100.0}] \
    [expr {floor(($upper_p0 - 0.125) * 100 + 1e-6) / 100.0}] [expr {ceil(($upper_p1 + 0.125) * 100 - 1e-6) / 100.0}]]
zi::implants [list [list nsdm 0.19 $nsdm_low] \
    [list psdm {*}[lrange $psdm_bands 0 1]] [list psdm {*}[lrange $psdm_bands 2 3]] \
    [list nsdm $nsdm_high 5.25]]
zi::finish $name zi_dbl
zi::write_views $name $out_folder
