#!/usr/bin/env tclsh
# Held levels of zi_mq_inv_1 behind an MQSERL driver: tclsh benches/swing.tcl ?-corner NAME?

source [file join [file dirname [info script]] sine.tcl]

namespace eval swing {
    variable frequencies {4e6 10e6 40e6 100e6 200e6 400e6}
    variable fixed_loads {5e-15 20e-15}
    # Data for each period, two periods a value as in the paper's inverter
    # chain. Y follows the data through two inverters, and its held level is
    # read in the H that follows the second E of each value.
    variable values {0 0 1 1 0 0 1 1 0 0}
    variable high_periods {3 7}
    variable low_periods {5 9}
}

proc swing::loads {max_capacitance} {
    variable fixed_loads
    return [sine::distinct_loads [concat $fixed_loads [list $max_capacitance]]]
}

# One run: each load on its own DUT, each DUT behind its own driver
proc swing::deck {context frequency loads} {
    variable values
    variable high_periods
    variable low_periods
    set period [expr {1.0 / $frequency}]
    set corner [dict get $context corner]
    set ports [deck::ports [dict get $context netlist] zi_mq_inv_1]

    set text "zi_mq_inv_1 held levels at [dict get $corner name], [deck::number [expr {$frequency / 1e6}]] MHz\n"
    append text [dict get $context header]
    append text ".param freq=[deck::number $frequency]\n"
    append text [sine::clocks ""]
    append text "vvpwr vpwr 0 $::deck::vdd\nvvgnd vgnd 0 0\n"
    append text [sine::data_source vdata data $values $period]\n
    set index 0
    foreach load $loads {
        set common [dict create VPHI vphi VPHIB vphib VPWR vpwr VGND vgnd]
        append text [deck::instance xdriver$index zi_mq_inv_1 $ports \
            [dict merge $common [dict create A data Y a$index]]]\n
        append text [deck::instance xdut$index zi_mq_inv_1 $ports \
            [dict merge $common [dict create A a$index Y y$index]]]\n
        append text "cload$index y$index 0 [deck::number $load]\n"
        incr index
    }
    append text $::deck::options\n

    append text ".control\n"
    set stop [expr {[llength $values] + 0.3}]
    append text [deck::tran [expr {$stop * $period}] [expr {$period / 500.0}] 2500]\n
    for {set index 0} {$index < [llength $loads]} {incr index} {
        foreach {kind pick periods} [list high min $high_periods low max $low_periods] {
            foreach at $periods {
                set from [deck::number [sine::closing $period $at]]
                set to [deck::number [expr {[sine::closing $period $at] + $period / 2.0}]]
                set name ${kind}${at}_$index
                append text "meas tran $name $pick v(y$index) from=$from to=$to\n"
                append text "echo \"result p0 $name \$&$name\"\n"
            }
        }
    }
    append text ".endc\n.end\n"
    return $text
}

proc swing::names {count} {
    variable high_periods
    variable low_periods
    set names {}
    for {set index 0} {$index < $count} {incr index} {
        foreach {kind periods} [list high $high_periods low $low_periods] {
            foreach at $periods {
                lappend names ${kind}${at}_$index
            }
        }
    }
    return $names
}

# Least held high and greatest held low over every run, as {value label}
# pairs. results: run name -> p0 -> measure -> value.
proc swing::envelope {results runs loads} {
    variable high_periods
    variable low_periods
    set highs {}
    set lows {}
    foreach {name label} $runs {
        set values [dict get $results $name p0]
        set index 0
        foreach load $loads {
            set where "$label, [deck::number [expr {$load * 1e15}]] fF"
            foreach at $high_periods {
                lappend highs [list [dict get $values high${at}_$index] $where]
            }
            foreach at $low_periods {
                lappend lows [list [dict get $values low${at}_$index] $where]
            }
            incr index
        }
    }
    return [list [sine::least $highs] [sine::greatest $lows]]
}

proc swing::main {arguments} {
    variable frequencies
    set context [sine::context swing $arguments]
    set loads [loads [dict get $context max_capacitance]]

    set jobs {}
    set points [dict create]
    set runs {}
    foreach frequency $frequencies {
        set name f[expr {round($frequency / 1e6)}]
        lappend jobs [list $name [deck $context $frequency $loads]]
        dict set points $name p0
        lappend runs $name "[deck::number [expr {$frequency / 1e6}]] MHz"
    }
    set results [sine::run $context $jobs $points [names [llength $loads]]]

    lassign [envelope $results $runs $loads] high low
    puts "swing: least held high [format %.3f [lindex $high 0]] V at [lindex $high 1]"
    puts "swing: greatest held low [format %.3f [lindex $low 0]] V at [lindex $low 1]"
    sine::figure high [lindex $high 0]
    sine::figure low [lindex $low 0]
    sine::figure high_margin [expr {[lindex $high 0] - [dict get $context high]}]
    sine::figure low_margin [expr {[dict get $context low] - [lindex $low 0]}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    sine::main swing {swing::main $argv}
}
