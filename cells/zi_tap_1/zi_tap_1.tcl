# zi_tap_1 layout generator (Magic batch)
#
# Substrate taps sit under both VGND rails and the n-well tap under VPWR.
# The power-clock tracks run straight across. The rail contacts are centred
# on the cell edge so that a tap meets the mirrored tap of the next row
# contact on contact.

source [file join [file dirname [info script]] .. .. layout template.tcl]
set params [zi::open_cell [info script]]
set name [dict get $params cell]

# substrate tap, lower row
zi::draw psubdiff 0.145 0.32 0.315 0.77
zi::draw locali 0.145 -0.085 0.315 0.71
zi::cut psubdiffcont 0.23 0.545
zi::cut viali 0.23 0.0

# n-well tap
zi::draw nsubdiff 0.145 2.495 0.315 2.945
zi::draw locali 0.145 2.555 0.315 2.885
zi::cut nsubdiffcont 0.23 2.72
zi::cut viali 0.23 2.72

# substrate tap, upper row
zi::draw psubdiff 0.145 4.67 0.315 5.12
zi::draw locali 0.145 4.73 0.315 5.525
zi::cut psubdiffcont 0.23 4.895
zi::cut viali 0.23 5.44

zi::frame_ports
zi::implants {{psdm 0.19 0.98} {nsdm 2.37 3.07} {psdm 4.46 5.25}}
zi::finish $name zi_dbl {CORE WELLTAP}
zi::write_views $name $out_folder
