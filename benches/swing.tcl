#!/usr/bin/env tclsh
# Held levels of a cell behind MQSERL drivers: tclsh benches/swing.tcl -cell NAME ?-corner NAME? ?-workers N?

source [file join [file dirname [info script]] sine.tcl]

namespace eval swing {
    variable frequencies {4e6 10e6 40e6 100e6 200e6 400e6}
    variable fixed_loads {1e-15 5e-15 20e-15}
    # One more load is a single zi_mq_inv_1 on Y, on the same clocks, with
    # this on its own output. The receiver's gate couples the clocks into Y.
    variable receiver_load 5e-15
    # Each vector holds for two periods, as in the paper's inverter chain. Y
    # follows the pins through the drivers, and its held level is read in the
    # H that follows the second E of each vector.
    variable vector_periods 2
    # the walk repeats until Y holds each value at least this often
    variable least_held 2
}

# Capacitive loads in rising order, then the receiver
proc swing::loads {max_capacitance} {
    variable fixed_loads
    return [concat [sine::distinct_loads [concat $fixed_loads [list $max_capacitance]]] receiver]
}

proc swing::load_name {load} {
    if {$load eq "receiver"} {
        return "one $::sine::driver"
    }
    return "[deck::number [expr {$load * 1e15}]] fF"
}

# Vectors at the cell's pins. The walk takes every change of vector, those
# that leave Y alone too, and is unrolled by one more change, so that every
# held vector is read up to the data edges of every other one. It starts
# with every pin high, so that the drivers' data starts low.
proc swing::vectors {inputs function} {
    variable least_held
    set start [dict create]
    foreach pin $inputs {
        dict set start $pin 1
    }
    set names {}
    set values {}
    foreach vector [deck::vectors $inputs] {
        set name [deck::vector_name $vector]
        lappend names $name
        set vector_of($name) $vector
        lappend values [deck::evaluate $function $vector]
    }
    if {[llength [lsort -unique $values]] < 2} {
        error "swing: Y of $function never changes"
    }
    set changes [dict create]
    foreach name $names {
        dict set changes $name [lsearch -all -inline -exact -not $names $name]
    }
    set circuit [sine::circuit [deck::vector_name $start] $changes]

    # the circuit, repeated at least up to its second vector again
    set cycle [lrange $circuit 0 end-1]
    set length [expr {[llength $cycle] + 2}]
    while 1 {
        set vectors {}
        for {set index 0} {$index < $length} {incr index} {
            lappend vectors $vector_of([lindex $cycle [expr {$index % [llength $cycle]}]])
        }
        set counts {0 0}
        foreach pair [held_periods $vectors $function] {
            lset counts [lindex $pair 1] [expr {[lindex $counts [lindex $pair 1]] + 1}]
        }
        if {min([lindex $counts 0], [lindex $counts 1]) >= $least_held} {
            return $vectors
        }
        incr length
    }
}

# Periods whose following H holds a settled Y, as {period value} pairs, for
# every vector but the first
proc swing::held_periods {vectors function} {
    variable vector_periods
    set held {}
    for {set index 1} {$index < [llength $vectors]} {incr index} {
        lappend held [list [expr {($index + 1) * $vector_periods - 1}] \
            [deck::evaluate $function [lindex $vectors $index]]]
    }
    return $held
}

# One run: each load on its own DUT, each DUT behind its own drivers
proc swing::deck {context frequency loads vectors} {
    variable vector_periods
    variable receiver_load
    set period [expr {1.0 / $frequency}]
    set corner [dict get $context corner]
    set cell [dict get $context cell]
    set ports [deck::ports [dict get $context netlist] $cell]
    set supplies [dict create VPHI vphi VPHIB vphib VPWR vpwr VGND vgnd]

    set text "$cell held levels at [dict get $corner name], [deck::number [expr {$frequency / 1e6}]] MHz\n"
    append text [dict get $context header]
    append text ".param freq=[deck::number $frequency]\n"
    append text [sine::clocks ""]
    append text "vvpwr vpwr 0 $::deck::vdd\nvvgnd vgnd 0 0\n"
    append text [sine::input_data $context $vectors $vector_periods $period ""]
    set index 0
    foreach load $loads {
        set pins [dict create]
        foreach pin [dict get $context inputs] {
            dict set pins $pin [string tolower $pin]$index
        }
        append text [sine::input_drivers $context "" $index $pins $supplies]
        set nets [dict merge $supplies $pins [dict create [dict get $context output] y$index]]
        append text [deck::instance xdut$index $cell $ports $nets]\n
        if {$load eq "receiver"} {
            set driver_ports [deck::ports [dict get $context driver_netlist] $::sine::driver]
            set nets [dict merge $supplies [dict create A y$index Y r$index]]
            append text [deck::instance xreceive$index $::sine::driver $driver_ports $nets]\n
            append text "cload$index r$index 0 [deck::number $receiver_load]\n"
        } else {
            append text "cload$index y$index 0 [deck::number $load]\n"
        }
        incr index
    }
    append text $::deck::options\n

    append text ".control\n"
    set stop [expr {[llength $vectors] * $vector_periods + 0.3}]
    append text [deck::tran [expr {$stop * $period}] [expr {$period / 500.0}] 2500]\n
    set held [held_periods $vectors [dict get $context function]]
    foreach name [names $held [llength $loads]] {
        regexp {^(high|low)(\d+)_(\d+)$} $name -> kind at index
        set pick [expr {$kind eq "high" ? "min" : "max"}]
        set from [deck::number [sine::closing $period $at]]
        set to [deck::number [expr {[sine::closing $period $at] + $period / 2.0}]]
        append text "meas tran $name $pick v(y$index) from=$from to=$to\n"
        append text "echo \"result p0 $name \$&$name\"\n"
    }
    append text ".endc\n.end\n"
    return $text
}

# Measure names for count loads, the held highs of each load before its lows
proc swing::names {held count} {
    set names {}
    for {set index 0} {$index < $count} {incr index} {
        foreach kind {high low} value {1 0} {
            foreach pair $held {
                if {[lindex $pair 1] == $value} {
                    lappend names ${kind}[lindex $pair 0]_$index
                }
            }
        }
    }
    return $names
}

# Least held high and greatest held low over every run, as {value label}
# pairs. results: run name -> p0 -> measure -> value.
proc swing::envelope {results runs loads held} {
    set highs {}
    set lows {}
    foreach {name label} $runs {
        set values [dict get $results $name p0]
        set index 0
        foreach load $loads {
            set where "$label, [load_name $load]"
            foreach pair $held {
                lassign $pair at value
                if {$value} {
                    lappend highs [list [dict get $values high${at}_$index] $where]
                } else {
                    lappend lows [list [dict get $values low${at}_$index] $where]
                }
            }
            incr index
        }
    }
    return [list [sine::least $highs] [sine::greatest $lows]]
}

proc swing::main {arguments} {
    variable frequencies
    set context [sine::cell_context swing $arguments]
    set loads [loads [dict get $context max_capacitance]]
    set vectors [vectors [dict get $context inputs] [dict get $context function]]
    set held [held_periods $vectors [dict get $context function]]

    set jobs {}
    set points [dict create]
    set runs {}
    foreach frequency $frequencies {
        set name f[expr {round($frequency / 1e6)}]
        lappend jobs [list $name [deck $context $frequency $loads $vectors]]
        dict set points $name p0
        lappend runs $name "[deck::number [expr {$frequency / 1e6}]] MHz"
    }
    set results [sine::run $context $jobs $points [names $held [llength $loads]]]

    lassign [envelope $results $runs $loads $held] high low
    puts "swing: [dict get $context cell], [llength $vectors] vectors, [llength $held] held levels for each load and frequency"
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
