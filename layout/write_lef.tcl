# Magic batch: abstract view of one cell from its .mag
set cell [lindex $argv end-1]
set out_folder [lindex $argv end]
if {[catch {
    load [file join $out_folder mag $cell]
    file mkdir [file join $out_folder lef]
    lef write [file join $out_folder lef $cell.raw.lef]
} message]} {
    puts stderr "write_lef: $cell failed: $::errorInfo"
    exit 1
}
exit 0
