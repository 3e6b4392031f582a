# Deliberate test bug: scales one delay table of the committed 125 C Liberty
# by 1.2, leaving the other corners as they are. The arcs check must fail.
# Run from the root of a copy of the project.

set file lib/zirad__tt_125C_1v80.lib
set chan [open $file r]
set text [read $chan]
close $chan

# first cell_rise table and its values
set start [string first "cell_rise (" $text]
if {$start < 0} {
    puts stderr "scale_125c_table: no cell_rise table in $file"
    exit 1
}
set open [string first "values(" $text $start]
set close [string first ");" $text $open]
set body [string range $text $open $close]
set scaled [regsub -all {\-?[0-9]+\.?[0-9]*(?:[eE][-+]?[0-9]+)?} $body {[format %.6g [expr {\0 * 1.2}]]}]
set scaled [subst -nobackslashes -novariables $scaled]

set chan [open $file w]
puts -nonewline $chan [string replace $text $open $close $scaled]
close $chan
puts "scale_125c_table: scaled the first cell_rise table of $file by 1.2"
