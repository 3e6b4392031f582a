# zi_mq_inv_1 layout generator (Magic batch)
#
# The pull-down stack (MN, then N1) sits in the lower nfet band and MP alone
# in the lower pfet band, both on the A column, whose pad lies between them.
# The two P1 fingers share the upper pfet band as p | P1 | VPHI | P1B | p.
# Their common source reaches the VPHI track from the middle contact, which
# also takes N1's gate from below, and their gates drop from a pad under VPWR
# to the VPHIB track beside N1's source. The two p contacts are joined in met1
# between the VPWR rail and the VPHI track. The load capacitor CY fills the
# upper nfet band, with its gate pad on the Y pin and both ends tied up to the
# top VGND rail.
#
# N1 is wider than MN, so the stack's diffusion widens 0.25 um before N1's
# gate (poly.7). N1's pad sits right of MP, 0.235 um from its diffusion.
#
# Three sites cannot hold CY. Its gate area needs at least 0.75 um of channel
# in the 0.665 um band, which with a contact at each end is 1.28 um of
# diffusion, where three sites leave 1.08 um between the edge keep-outs. As in
# the NAND, the diffusion keeps only 0.15 um from the sides.

source [file join [file dirname [info script]] .. .. layout template.tcl]
set params [zi::open_cell [info script]]
set name [dict get $params cell]

# device sizes, as in the schematic
set pfet_width 0.84
set mn_width 0.42
set n1_width 0.63
set cap_width 0.50
set cap_length 1.00

# diffusion edges
set nfet_y0 0.315
set mn_y1 [expr {$nfet_y0 + $mn_width}]
set n1_y1 [expr {$nfet_y0 + $n1_width}]
set mp_y1 2.34
set mp_y0 [expr {$mp_y1 - $pfet_width}]
set p1_y0 3.09
set p1_y1 [expr {$p1_y0 + $pfet_width}]
set cap_y1 5.12
set cap_y0 [expr {$cap_y1 - $cap_width}]

zi::in_band "$name MN" lower_nfet $nfet_y0 $mn_y1
zi::in_band "$name N1" lower_nfet $nfet_y0 $n1_y1
zi::in_band "$name MP" lower_pfet $mp_y0 $mp_y1
zi::in_band "$name P1 and P1B" upper_pfet $p1_y0 $p1_y1
zi::in_band "$name CY" upper_nfet $cap_y0 $cap_y1

# columns
set a_x 0.415
set n1_x 1.23
set step_x [expr {$n1_x - 0.25}]
set p1_x 0.845
set p1b_x 1.275
set cap_x0 0.415
set cap_x1 [expr {$cap_x0 + $cap_length}]
set cap_contact_x [expr {$cap_x1 + 0.14}]

# pad rows and the p link
set a_pad 1.1
set n1_pad 1.3
set p1_pad 2.72
set y_pad 4.25
set p_link 3.4

# nfet stack: Y | MN (A) | n | N1 (VPHI) | VPHIB
zi::draw ndiff 0.15 $nfet_y0 $step_x $mn_y1
zi::draw ndiff $step_x $nfet_y0 1.645 $n1_y1
lassign [zi::cut_column ndiffc 0.275 $nfet_y0 $mn_y1] y_cut0 y_cut1
lassign [zi::cut_column ndiffc 1.52 $nfet_y0 $n1_y1] vphib_cut0 vphib_cut1

# MP: Y | MP (A) | p
zi::draw pdiff 0.15 $mp_y0 0.83 $mp_y1
zi::cut_column pdiffc 0.275 $mp_y0 $mp_y1
lassign [zi::cut_column pdiffc 0.705 $mp_y0 $mp_y1] mp_cut0 mp_cut1

# P1 fingers: p | P1 (VPHIB) | VPHI | P1B (VPHIB) | p
zi::draw pdiff 0.58 $p1_y0 1.69 $p1_y1
foreach x {0.705 1.135 1.565} {
    lassign [zi::cut_column pdiffc $x $p1_y0 $p1_y1] p1_cut0 p1_cut1
}

# CY: VGND | CY (Y) | VGND
zi::draw ndiff 0.15 $cap_y0 [expr {$cap_contact_x + 0.125}] $cap_y1
lassign [zi::cut_column ndiffc 0.275 $cap_y0 $cap_y1] cap_cut0 cap_cut1
zi::cut_column ndiffc $cap_contact_x $cap_y0 $cap_y1

# A column from MN through MP, with its pad between them
zi::draw poly $a_x [expr {$nfet_y0 - 0.13}] [expr {$a_x + 0.15}] [expr {$mp_y1 + 0.13}]
zi::poly_pad 0.57 $a_pad y y

# N1 column and pad
zi::draw poly $n1_x [expr {$nfet_y0 - 0.13}] [expr {$n1_x + 0.15}] [expr {$n1_pad + 0.165}]
zi::poly_pad 1.15 $n1_pad y y

# P1 and P1B joined under their row and led to a pad beside the p contact
foreach x [list $p1_x $p1b_x] {
    zi::draw poly $x [expr {$p1_pad - 0.13}] [expr {$x + 0.15}] [expr {$p1_y1 + 0.13}]
}
zi::draw poly $p1_x [expr {$p1_pad - 0.13}] 1.655 [expr {$p1_pad + 0.13}]
zi::poly_pad 1.52 $p1_pad y y

# CY gate, joined below its diffusion to a pad over the Y pin
zi::draw poly $cap_x0 [expr {$cap_y0 - 0.13}] $cap_x1 [expr {$cap_y1 + 0.13}]
zi::draw poly 0.185 [expr {$y_pad - 0.165}] 0.6 [expr {$y_pad + 0.165}]
zi::draw poly $cap_x0 $y_pad 0.6 $cap_y0
zi::cut polycont 0.32 $y_pad

# channels last, so that no later poly paint covers them
zi::gate scnfet $a_x $nfet_y0 [expr {$a_x + 0.15}] $mn_y1
zi::gate scnfet $n1_x $nfet_y0 [expr {$n1_x + 0.15}] $n1_y1
zi::gate scpfethvt $a_x $mp_y0 [expr {$a_x + 0.15}] $mp_y1
zi::gate scpfethvt $p1_x $p1_y0 [expr {$p1_x + 0.15}] $p1_y1
zi::gate scpfethvt $p1b_x $p1_y0 [expr {$p1b_x + 0.15}] $p1_y1
zi::gate scnfet $cap_x0 $cap_y0 $cap_x1 $cap_y1

# Y: pin stripe over both drains up to CY's pad
zi::pin_stripe $params Y
zi::draw locali 0.19 [expr {$y_cut0 - 0.08}] 0.36 [expr {$y_cut1 + 0.08}]
zi::draw locali 0.19 [expr {$mp_cut0 - 0.08}] 0.36 [expr {$mp_cut1 + 0.08}]
zi::draw locali 0.145 [expr {$y_pad - 0.165}] 0.405 [expr {$y_pad + 0.165}]

# A pin
zi::pin_stripe $params A

# p: MP straight up to the left P1 contact, met1 across to the right one
zi::draw locali 0.62 [expr {$mp_cut0 - 0.08}] 0.79 [expr {$p1_cut1 + 0.08}]
zi::draw locali 1.48 [expr {$p1_cut0 - 0.08}] 1.65 [expr {$p1_cut1 + 0.08}]
zi::cut viali 0.705 $p_link
zi::cut viali 1.565 $p_link
zi::draw metal1 0.56 [expr {$p_link - 0.115}] 1.71 [expr {$p_link + 0.115}]

# VPHI: N1's pad up to the middle P1 contact and the track
zi::draw locali 1.05 $n1_pad 1.235 [expr {$zi::vphi_y + 0.085}]
zi::cut viali 1.135 $zi::vphi_y

# VPHIB: N1's source up to the P1 pad, through the track
zi::draw locali 1.435 [expr {$vphib_cut0 - 0.08}] 1.605 $p1_pad
zi::cut viali 1.52 $zi::vphib_y

# VGND: both ends of CY to the top rail
set cap_mcon [expr {($cap_cut0 + $cap_cut1) / 2.0}]
foreach x [list 0.275 $cap_contact_x] {
    zi::draw locali [expr {$x - 0.085}] [expr {$cap_cut0 - 0.08}] [expr {$x + 0.085}] [expr {$cap_cut1 + 0.08}]
    zi::cut viali $x $cap_mcon
    zi::draw metal1 [expr {$x - 0.145}] [expr {$cap_mcon - 0.115}] [expr {$x + 0.145}] [expr {$zi::cell_height - $zi::rail_half}]
}

# ports in schematic order
zi::pin_port $params A
zi::pin_port $params Y
zi::frame_ports

# implant bands from the diffusion, on Magic's 0.01 um grid
set nsdm_low [expr {max(0.98, ceil(($n1_y1 + 0.125) * 100 - 1e-6) / 100.0)}]
set nsdm_high [expr {min(4.46, floor(($cap_y0 - 0.125) * 100 + 1e-6) / 100.0)}]
set psdm_low [list [expr {floor(($mp_y0 - 0.125) * 100 + 1e-6) / 100.0}] [expr {ceil(($mp_y1 + 0.125) * 100 - 1e-6) / 100.0}]]
zi::implants [list [list nsdm 0.19 $nsdm_low] [list psdm {*}$psdm_low] {psdm 2.96 4.07} [list nsdm $nsdm_high 5.25]]
zi::finish $name zi_dbl
zi::write_views $name $out_folder
