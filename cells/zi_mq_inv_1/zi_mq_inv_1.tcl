# zi_mq_inv_1 layout generator (Magic batch)
#
# The pulldown pair sits in the lower nfet band and the pullup pair in the
# upper pfet band, both with the shared gate A in the left column. The
# switch gates N1 (VPHI) and P1 (VPHIB) share the second column and leave
# it through their own pads, N1 upward to the VPHI track and P1 sideways to
# a column that drops to the VPHIB track.

source [file join [file dirname [info script]] .. .. layout template.tcl]
set params [zi::open_cell [info script]]
set name [dict get $params cell]

zi::in_band "$name nfets" lower_nfet 0.36 0.78
zi::in_band "$name pfets" upper_pfet 3.09 3.93

# nfet band: Y | MN (A) | n | N1 (VPHI) | VPHIB
zi::draw ndiff 0.165 0.36 1.205 0.78
zi::draw poly 0.43 0.23 0.58 4.415
zi::draw poly 0.79 0.23 0.94 2.115
zi::gate scnfet 0.43 0.36 0.58 0.78
zi::gate scnfet 0.79 0.36 0.94 0.78

# pfet band: Y | MP (A) | p | P1 (VPHIB) | VPHI
zi::draw pdiff 0.165 3.09 1.205 3.93
zi::draw poly 0.79 2.605 0.94 4.06
zi::gate scpfethvt 0.43 3.09 0.58 3.93
zi::gate scpfethvt 0.79 3.09 0.94 3.93

# gate pads
zi::draw poly 0.185 4.085 0.58 4.415
zi::draw poly 0.79 1.785 1.06 2.115
zi::draw poly 0.79 2.605 1.655 2.935

# li1
zi::pin_stripe $params Y
zi::draw locali 0.205 0.405 0.375 0.735
zi::draw locali 0.205 3.09 0.375 3.76
zi::pin_stripe $params A
zi::draw locali 0.145 4.085 0.405 4.415
zi::draw locali 0.995 0.405 1.165 1.615
zi::draw locali 0.84 1.785 1.165 2.115
zi::draw locali 0.995 1.785 1.165 3.995
zi::draw locali 1.435 1.445 1.605 2.935

# contacts
zi::cut ndiffc 0.29 0.57
zi::cut ndiffc 1.08 0.57
zi::cut pdiffc 0.29 3.255
zi::cut pdiffc 0.29 3.595
zi::cut pdiffc 1.08 3.255
zi::cut pdiffc 1.08 3.595
zi::cut polycont 0.32 4.25
zi::cut polycont 0.925 1.95
zi::cut polycont 1.52 2.77
zi::cut viali 1.08 1.53
zi::cut viali 1.52 1.53
zi::cut viali 1.08 3.91

# ports in schematic order
zi::pin_port $params A
zi::pin_port $params Y
zi::frame_ports

zi::implants {{nsdm 0.19 0.98} {psdm 2.96 4.07}}
zi::finish $name zi_dbl
zi::write_views $name $out_folder
