# Magic batch entry: source one cell generator, exit non-zero on any error
set cell_script [lindex $argv end-1]
set out_folder [lindex $argv end]
if {[catch {source $cell_script} message]} {
    puts stderr "layout: $cell_script failed: $::errorInfo"
    exit 1
}
exit 0
