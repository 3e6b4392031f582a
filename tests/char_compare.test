# Liberty of two characteriser versions held to bounds

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char compare.tcl]
set cases [file join $root tests cases char compare]
set scratch [makeDirectory char_compare]

set chan [open [file join $cases base.lib] r]
set base [read $chan]
close $chan

# The base text with each change made once, in a scratch file. A change that
# does not match exactly once fails, so that a typo cannot leave the base as it is.
proc variant {name changes} {
    set text $::base
    foreach {from to} $changes {
        set count [expr {([string length $text] - [string length [string map [list $from ""] $text]]) \
            / [string length $from]}]
        if {$count != 1} {
            error "'$from' is found $count times in base.lib"
        }
        set text [string map [list $from $to] $text]
    }
    set file [file join $::scratch $name.lib]
    set chan [open $file w]
    puts -nonewline $chan $text
    close $chan
    return $file
}

proc verdict {files} {
    return [lindex [split [lindex [compare::run $files] 1] \n] end]
}

# verdicts with the two files in both orders
proc both {first second} {
    list [verdict [list $first $second]] [verdict [list $second $first]]
}

proc report {files} {
    lindex [compare::run $files] 1
}

set base_file [file join $cases base.lib]

test char_compare-1.1 {identical files pass} -body {
    join [compare::run [list $base_file $base_file]] \n
} -match glob -result {0
delay * 8 entries, largest 0.000 ps at typical / cell zi_mq_inv_1 / pin Y /*
compare: PASS}

test char_compare-1.2 {every kind is counted} -body {
    regexp -all -inline -line {^\S+ +\d+ entries} [report [list $base_file $base_file]]
} -result {{delay           8 entries} {slew            8 entries} {constraint     16 entries} {energy         12 entries} {scalar          7 entries}}

test char_compare-1.3 {several pairs at once} -body {
    set off [variant delay_off {"0.0500, 1.563" "0.0520, 1.563"}]
    list [verdict [list $base_file $base_file $base_file $base_file]] \
        [verdict [list $base_file $base_file $base_file $off]]
} -result {{compare: PASS} {compare: FAIL}}

test char_compare-2.1 {delay on a small value: 0.9 ps passes on the 1 ps arm} -body {
    both $base_file [variant delay_small_in {"0.0500, 1.563" "0.0509, 1.563"}]
} -result {{compare: PASS} {compare: PASS}}

test char_compare-2.2 {delay on a small value: 1.1 ps fails} -body {
    both $base_file [variant delay_small_out {"0.0500, 1.563" "0.0511, 1.563"}]
} -result {{compare: FAIL} {compare: FAIL}}

test char_compare-2.3 {delay on a large value: 300 ps passes on the 1 percent arm} -body {
    both $base_file [variant delay_large_in {"1.007, 30.00" "1.007, 30.30"}]
} -result {{compare: PASS} {compare: PASS}}

test char_compare-2.4 {delay on a large value: 310 ps fails} -body {
    both $base_file [variant delay_large_out {"1.007, 30.00" "1.007, 30.31"}]
} -result {{compare: FAIL} {compare: FAIL}}

test char_compare-2.5 {the largest delay difference, in ps, and where it is} -body {
    set lines [split [report [list $base_file [variant delay_where {"1.007, 30.00" "1.007, 30.31"}]]] \n]
    list [lindex $lines 0] [lsearch -all -inline $lines {past bound:*}]
} -result [list \
    {delay           8 entries, largest 310.000 ps at typical / cell zi_mq_inv_1 / pin Y / timing VPHI rising_edge non_unate / cell_rise row 2 column 2 (1.48, 0.014)} \
    {{past bound: delay 310.000 ps over 303.100 ps, 30.00 against 30.31, at typical / cell zi_mq_inv_1 / pin Y / timing VPHI rising_edge non_unate / cell_rise row 2 column 2 (1.48, 0.014)}}]

test char_compare-2.6 {the largest difference does not depend on the order} -body {
    set other [variant delay_order {"0.833, 1.285" "0.835, 1.285"}]
    expr {[lindex [split [report [list $base_file $other]] \n] 0] eq \
        [lindex [split [report [list $other $base_file]] \n] 0]}
} -result 1

test char_compare-2.7 {every entry past its bound is listed} -body {
    set other [variant delay_two {"0.0500, 1.563" "0.0520, 1.563" "0.477, 0.863" "0.477, 0.883"}]
    regexp -all -inline -line {^past bound: delay .*$} [report [list $base_file $other]]
} -result {{past bound: delay 2.000 ps over 1.000 ps, 0.0500 against 0.0520, at typical / cell zi_mq_inv_1 / pin Y / timing VPHI rising_edge non_unate / cell_rise row 1 column 1 (0.74, 0.001)} {past bound: delay 20.000 ps over 8.830 ps, 0.863 against 0.883, at typical / cell zi_mq_inv_1 / pin Y / timing VPHI rising_edge non_unate / cell_fall row 1 column 2 (0.74, 0.014)}}

test char_compare-3.1 {slew on a small value: 0.9 ps passes} -body {
    both $base_file [variant slew_small_in {"0.0400, 2.199" "0.0409, 2.199"}]
} -result {{compare: PASS} {compare: PASS}}

test char_compare-3.2 {slew on a small value: 1.1 ps fails} -body {
    both $base_file [variant slew_small_out {"0.0400, 2.199" "0.0411, 2.199"}]
} -result {{compare: FAIL} {compare: FAIL}}

test char_compare-3.3 {slew on a large value: 0.96 percent passes} -body {
    both $base_file [variant slew_large_in {"0.585, 12.50" "0.585, 12.62"}]
} -result {{compare: PASS} {compare: PASS}}

test char_compare-3.4 {slew on a large value: 1.1 percent fails} -body {
    both $base_file [variant slew_large_out {"0.585, 12.50" "0.585, 12.64"}]
} -result {{compare: FAIL} {compare: FAIL}}

test char_compare-4.1 {setup on a small value: 1.9 ps passes on the 2 ps arm} -body {
    both $base_file [variant setup_small_in {"0.1000, 0.621" "0.1019, 0.621"}]
} -result {{compare: PASS} {compare: PASS}}

test char_compare-4.2 {setup on a small value: 2.1 ps fails} -body {
    both $base_file [variant setup_small_out {"0.1000, 0.621" "0.1021, 0.621"}]
} -result {{compare: FAIL} {compare: FAIL}}

test char_compare-4.3 {setup on a large value: 1 percent passes} -body {
    both $base_file [variant setup_large_in {"27.00, 33.31" "27.27, 33.31"}]
} -result {{compare: PASS} {compare: PASS}}

test char_compare-4.4 {setup on a large value: 1.04 percent fails} -body {
    both $base_file [variant setup_large_out {"27.00, 33.31" "27.28, 33.31"}]
} -result {{compare: FAIL} {compare: FAIL}}

test char_compare-4.5 {a negative hold: 1 percent passes, 1.04 percent fails} -body {
    concat [both $base_file [variant hold_in {"-25.00, -28.27" "-25.25, -28.27"}]] \
        [both $base_file [variant hold_out {"-25.00, -28.27" "-25.26, -28.27"}]]
} -result {{compare: PASS} {compare: PASS} {compare: FAIL} {compare: FAIL}}

test char_compare-5.1 {energy: 2.02 percent apart passes} -body {
    both $base_file [variant energy_in {"0.001500, 0.0156" "0.0015303, 0.0156"}]
} -result {{compare: PASS} {compare: PASS}}

test char_compare-5.2 {energy: 2.06 percent apart fails} -body {
    both $base_file [variant energy_out {"0.001500, 0.0156" "0.0015309, 0.0156"}]
} -result {{compare: FAIL} {compare: FAIL}}

test char_compare-5.3 {energy: a zero against a small energy fails} -body {
    both $base_file [variant energy_zero {{values("0, 0");} {values("0, 1e-9");}}]
} -result {{compare: FAIL} {compare: FAIL}}

test char_compare-5.4 {the largest energy difference is given in percent} -body {
    lindex [split [report [list $base_file [variant energy_percent {"0.001500, 0.0156" "0.0015303, 0.0156"}]]] \n] 3
} -result {energy         12 entries, largest 1.980 % at typical / cell zi_mq_inv_1 / pin Y / internal_power VPHI / rise_power row 1 column 1 (0.74, 0.001)}

# the five scalar figures, each 1.00 and 1.03 percent apart
set scalar_cases {
    area {area : 10.0096;} {area : 10.109696;} {area : 10.112699;}
    cell_leakage_power {cell_leakage_power : 396.142;} {cell_leakage_power : 400.10342;} {cell_leakage_power : 400.22226;}
    leakage {value : 1227.47;} {value : 1239.7447;} {value : 1240.1129;}
    capacitance {capacitance : 0.00312975;} {capacitance : 0.0031610475;} {capacitance : 0.0031619864;}
    max_capacitance {max_capacitance : 0.014;} {max_capacitance : 0.01414;} {max_capacitance : 0.0141442;}
}

set number 0
foreach {name from inside past} $scalar_cases {
    incr number
    test char_compare-6.$number "$name: 1.00 percent apart passes, 1.03 percent fails" -body {
        concat [both $base_file [variant ${name}_in [list $from $inside]]] \
            [both $base_file [variant ${name}_out [list $from $past]]]
    } -result {{compare: PASS} {compare: PASS} {compare: FAIL} {compare: FAIL}}
}

test char_compare-6.6 {a scalar figure that is no number fails} -body {
    report [list $base_file [variant area_word {{area : 10.0096;} {area : big;}}]]
} -match glob -result {compare: typical / cell zi_mq_inv_1: area 'big' in *area_word.lib is not a number
compare: FAIL}

test char_compare-7.1 {a missing file fails} -body {
    join [compare::run [list $base_file [file join $scratch no_such.lib]]] \n
} -match glob -result {1
compare: no file *no_such.lib
compare: FAIL}

test char_compare-7.2 {a non-number in a table fails} -body {
    report [list [variant garbled {"0.477, 0.863" "0.477, 0.8x3"}] $base_file]
} -match glob -result {compare: typical / cell zi_mq_inv_1 / pin Y / timing VPHI rising_edge non_unate / cell_fall in *garbled.lib: '0.8x3' in a Liberty table is not a number
compare: FAIL}

test char_compare-7.3 {an unclosed group fails} -body {
    set text [string trimright $base]
    set file [file join $scratch unclosed.lib]
    set chan [open $file w]
    puts $chan [string range $text 0 end-1]
    close $chan
    join [compare::run [list $base_file $file]] \n
} -match glob -result {1
compare: cannot read *unclosed.lib: expected '\}' in Liberty, found ''
compare: FAIL}

test char_compare-7.4 {an empty file fails} -body {
    set file [file join $scratch empty.lib]
    close [open $file w]
    report [list $file $base_file]
} -match glob -result {compare: *empty.lib does not hold exactly one library group
compare: FAIL}

test char_compare-7.5 {a time unit other than 1ns fails} -body {
    report [list $base_file [variant picoseconds {{time_unit : "1ns";} {time_unit : "1ps";}}]]
} -match glob -result {compare: time_unit of *picoseconds.lib is '1ps', not 1ns
compare: FAIL}

test char_compare-7.6 {an odd number of files fails} -body {
    join [compare::run [list $base_file]] \n
} -result {1
usage: tclsh char/compare.tcl OLD.lib NEW.lib ?OLD.lib NEW.lib ...?
compare: FAIL}

test char_compare-8.1 {a table with another own index fails} -body {
    set other [variant index {{index_2 ("0.001, 0.014");
                    values("0.0500} {index_2 ("0.001, 0.015");
                    values("0.0500}}]
    list [verdict [list $base_file $other]] \
        [lsearch -all -inline [split [report [list $base_file $other]] \n] structure:*]
} -match glob -result {{compare: FAIL} {{structure: typical / cell zi_mq_inv_1 / pin Y / timing VPHI rising_edge non_unate / cell_rise: index_2 (0.001, 0.014) in *base.lib, (0.001, 0.015) in *index.lib}}}

test char_compare-8.2 {a template with another index fails} -body {
    set other [variant template_index {{index_1 ("0.74, 73.8");
        index_2} {index_1 ("0.74, 73.9");
        index_2}}]
    both $base_file $other
} -result {{compare: FAIL} {compare: FAIL}}

test char_compare-8.3 {a missing timing group fails} -body {
    set other [variant no_hold {{timing_type : "hold_falling";} {timing_type : "hold_rising";}}]
    set text [report [list $base_file $other]]
    list [verdict [list $other $base_file]] \
        [lsearch -all -inline [split $text \n] structure:*]
} -match glob -result {{compare: FAIL} {{structure: typical / cell zi_mq_inv_1 / pin A: timing VPHI hold_falling only in *base.lib} {structure: typical / cell zi_mq_inv_1 / pin A: timing VPHI hold_rising only in *no_hold.lib}}}

test char_compare-8.4 {a timing group left out of one file fails} -body {
    set start [string first "            timing () \{\n                related_pin : \"VPHI\";\n                timing_type : \"hold_falling\";" $base]
    set end [string first "        pin (\"VPHI\")" $base]
    set file [file join $scratch short.lib]
    set chan [open $file w]
    puts -nonewline $chan [string replace $base $start [expr {$end - 1}] "        \}\n"]
    close $chan
    list [both $base_file $file] \
        [lsearch -all -inline [split [report [list $base_file $file]] \n] structure:*]
} -match glob -result {{{compare: FAIL} {compare: FAIL}} {{structure: typical / cell zi_mq_inv_1 / pin A: timing VPHI hold_falling only in *base.lib}}}

test char_compare-8.5 {a table with another template fails} -body {
    both $base_file [variant other_template {{fall_power ("energy_2x2")} {fall_power ("delay_2x2")}}]
} -result {{compare: FAIL} {compare: FAIL}}

test char_compare-8.6 {a row short of its index fails} -body {
    report [list $base_file [variant short_row {"0.281, 0.870" "0.281"}]]
} -match glob -result {*structure: typical / cell zi_mq_inv_1 / pin Y / timing VPHI rising_edge non_unate / fall_transition: the values in *short_row.lib do not have the shape of the index
compare: FAIL}

test char_compare-8.7 {a cell missing from one file fails} -body {
    both $base_file [variant other_cell {{cell ("zi_mq_inv_1")} {cell ("zi_mq_inv_2")}}]
} -result {{compare: FAIL} {compare: FAIL}}

test char_compare-8.8 {another function fails} -body {
    both $base_file [variant other_function {{function : "IQ";} {function : "!IQ";}}]
} -result {{compare: FAIL} {compare: FAIL}}

test char_compare-8.9 {a table of a kind not handled fails, even in both files} -body {
    set file [variant other_table {{cell_fall ("delay_2x2")} {ocv_sigma_cell_fall ("delay_2x2")}}]
    report [list $file $file]
} -match glob -result {compare: typical / cell zi_mq_inv_1 / pin Y / timing VPHI rising_edge non_unate: table ocv_sigma_cell_fall is not handled
compare: FAIL}

test char_compare-8.10 {a constraint under another timing type fails, even in both files} -body {
    set file [variant recovery {{timing_type : "setup_falling";} {timing_type : "recovery_falling";}}]
    report [list $file $file]
} -match glob -result {compare: typical / cell zi_mq_inv_1 / pin A / timing VPHI recovery_falling / rise_constraint: constraint table under timing_type 'recovery_falling' is not handled
compare: FAIL}

test char_compare-9.1 {as a script, the exit status follows the verdict} -body {
    set script [file join $root char compare.tcl]
    set passed [exec [info nameofexecutable] $script $base_file $base_file]
    catch {exec [info nameofexecutable] $script $base_file \
        [variant script_out {"1.007, 30.00" "1.007, 30.31"}]} failed options
    list [lindex [split $passed \n] end] [lindex [dict get $options -errorcode] 0] [lindex [dict get $options -errorcode] 2] \
        [lindex [split $failed \n] end-1]
} -result {{compare: PASS} CHILDSTATUS 1 {compare: FAIL}}

cleanupTests
