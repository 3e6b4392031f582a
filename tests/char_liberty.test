# Table writer of the characteriser: worst picks and bounds

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char liberty.tcl]

test char_liberty-1.1 {the slowest of two side states, slower one last} -body {
    liberty::worst delay {1.2e-9 1.5e-9}
} -result 1.5e-9

test char_liberty-1.2 {the slowest of two side states, slower one first} -body {
    liberty::worst delay {1.5e-9 1.2e-9}
} -result 1.5e-9

test char_liberty-1.3 {a negative delay can be the worst} -body {
    list [liberty::worst delay {-2e-9 -3e-9}] [liberty::worst delay {-3e-9 -2e-9}]
} -result {-2e-9 -2e-9}

test char_liberty-1.5 {no candidates fails} -body {
    liberty::worst transition {}
} -returnCodes error -result {liberty: no transition values to choose from}

test char_liberty-1.6 {a candidate that is no number fails} -body {
    liberty::worst delay {1e-9 failed}
} -returnCodes error -result {liberty: delay value 'failed' is not a number}

test char_liberty-2.1 {a zero slew fails} -body {
    liberty::check transition 0
} -returnCodes error -match glob -result {liberty: transition 0 is outside its bounds*}

test char_liberty-2.2 {the least positive slew passes} -body {
    liberty::check transition 1e-15
} -result 1e-15

test char_liberty-2.3 {a slew just past its greatest bound fails} -body {
    liberty::check transition 1.000001e-6
} -returnCodes error -match glob -result {liberty: transition 1.000001e-6 is outside*}

test char_liberty-2.4 {a delay at its bounds passes, just past them fails} -body {
    list [liberty::check delay -1e-6] [liberty::check delay 1e-6] \
        [catch {liberty::check delay -1.000001e-6}] [catch {liberty::check delay 1.000001e-6}]
} -result {-1e-6 1e-6 1 1}

test char_liberty-2.5 {a constraint just past its bounds fails} -body {
    list [catch {liberty::check constraint -1.000001e-6}] [catch {liberty::check constraint 1.000001e-6}]
} -result {1 1}

test char_liberty-2.6 {a zero or too large capacitance fails} -body {
    list [catch {liberty::check capacitance 0}] [catch {liberty::check capacitance 1.000001e-12}] \
        [liberty::check capacitance 1e-12]
} -result {1 1 1e-12}

test char_liberty-2.7 {a negative leakage fails, a zero one passes} -body {
    list [catch {liberty::check leakage -1e-20}] [liberty::check leakage 0] \
        [catch {liberty::check leakage 1.000001e-3}]
} -result {1 0 1}

test char_liberty-2.8 {an energy just past its bounds fails} -body {
    list [catch {liberty::check energy -1.000001e-9}] [catch {liberty::check energy 1.000001e-9}] \
        [liberty::check energy -1e-9]
} -result {1 1 -1e-9}

test char_liberty-2.9 {the worst of a side state out of bounds fails} -body {
    liberty::worst transition {1e-9 -1e-12}
} -returnCodes error -match glob -result {liberty: transition -1e-12 is outside*}

test char_liberty-3.1 {tables are written in Liberty units} -body {
    liberty::table 0 cell_rise delay_5x5 delay {{1e-9 2e-9} {3e-9 4.5e-12}}
} -result "cell_rise (\"delay_5x5\") \{\n    values(\"1, 2\", \\\n        \"3, 0.0045\");\n\}\n"

test char_liberty-3.2 {a table carries its own indices ahead of its values} -body {
    liberty::table 0 cell_rise delay_5x5 delay {{1e-9 2e-9}} {transition {1e-9} capacitance {1e-15 2e-15}}
} -result "cell_rise (\"delay_5x5\") \{\n    index_1 (\"1\");\n    index_2 (\"0.001, 0.002\");\n    values(\"1, 2\");\n\}\n"

test char_liberty-3.3 {a table's own index overrides its template's} -setup {
    source [file join [file dirname [file dirname [file normalize [info script]]]] char specify.tcl]
} -body {
    set library [specify::parse {library (x) {
        lu_table_template (t) { index_1 ("1, 2"); index_2 ("0.1, 0.2"); }
        cell_rise (t) { index_2 ("0.3, 0.4"); values ("1, 2", "3, 4"); }
    }}]
    set table [lindex [specify::groups [lindex $library 0 3] cell_rise] 0]
    list [specify::entry [lindex $library 0 3] $table 2 0.4] \
        [catch {specify::entry [lindex $library 0 3] $table 2 0.2}]
} -result {4 1}

cleanupTests
