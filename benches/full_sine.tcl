#!/usr/bin/env tclsh
# Liberty grid of zi_mq_inv_1 under a continuous sine: tclsh benches/full_sine.tcl ?-sweep? ?-corner NAME?

source [file join [file dirname [info script]] sine.tcl]

namespace eval full_sine {
    # loads of the sweep for the largest passing load
    variable sweep_step 0.5e-15
    variable sweep_last 40e-15
    # max_capacitance is a whole number of fF, so the next load up must fail
    variable next_step 1e-15
    # A for each period: Y falls in the E of period 2 and rises in that of period 4
    variable values {0 0 1 1 0}
    variable fall_period 2
    variable rise_period 4
}

# Grid loads and the sweep, in fF steps, without repeats
proc full_sine::loads {max_capacitance} {
    variable sweep_step
    variable sweep_last
    set loads [characterise::loads $max_capacitance]
    for {set index 1} {$index * $sweep_step <= $sweep_last * 1.000001} {incr index} {
        lappend loads [expr {$index * $sweep_step}]
    }
    return [sine::distinct_loads $loads]
}

# One run: every load on its own copy of the cell, all behind one input
proc full_sine::deck {context slew loads} {
    variable values
    variable fall_period
    variable rise_period
    set period [expr {$slew / [mqserl::sine_span]}]
    set corner [dict get $context corner]
    set ports [deck::ports [dict get $context netlist] zi_mq_inv_1]

    set text "zi_mq_inv_1 full sine at [dict get $corner name], [deck::number [expr {$slew * 1e9}]] ns slew\n"
    append text [dict get $context header]
    append text ".param freq=[deck::number [expr {1.0 / $period}]]\n"
    append text [sine::clocks ""]
    append text "vvpwr vpwr 0 $::deck::vdd\nvvgnd vgnd 0 0\n"
    append text [sine::data_source vdata data $values $period]\n
    append text [sine::stated_driver ba a data "" [dict get $context low] [dict get $context high]]\n
    set index 0
    foreach load $loads {
        set nets [dict create A a Y y$index VPHI vphi VPHIB vphib VPWR vpwr VGND vgnd]
        append text [deck::instance x$index zi_mq_inv_1 $ports $nets]\n
        append text "cload$index y$index 0 [deck::number $load]\n"
        incr index
    }
    append text $::deck::options\n

    append text ".control\n"
    append text [deck::tran [expr {($rise_period + 0.8) * $period}] [expr {$period / 500.0}] 2500]\n
    set index 0
    foreach load $loads {
        foreach {edge at} [list fall $fall_period rise $rise_period] {
            set time [sine::closing $period $at]
            append text "meas tran ${edge}$index find v(y$index) at=[deck::number $time]\n"
            append text "echo \"result p0 ${edge}$index \$&${edge}$index\"\n"
        }
        incr index
    }
    append text ".endc\n.end\n"
    return $text
}

# Levels at the close of the E that moves Y, for each slew and load. Returns
# a dict slew -> load -> {fall rise}.
proc full_sine::levels {context slews loads} {
    set jobs {}
    set points [dict create]
    set number 0
    foreach slew $slews {
        set name s$number
        lappend jobs [list $name [deck $context $slew $loads]]
        dict set points $name p0
        incr number
    }
    set names {}
    for {set index 0} {$index < [llength $loads]} {incr index} {
        lappend names fall$index rise$index
    }
    set results [sine::run $context $jobs $points $names]

    set levels [dict create]
    set number 0
    foreach slew $slews {
        set values [dict get $results s$number p0]
        set index 0
        foreach load $loads {
            dict set levels $slew $load [list [dict get $values fall$index] [dict get $values rise$index]]
            incr index
        }
        incr number
    }
    return $levels
}

# The simulated load that is the given one
proc full_sine::match {loads load} {
    foreach candidate $loads {
        if {abs($candidate - $load) <= 1e-19} {
            return $candidate
        }
    }
    error "full_sine: load $load was not simulated"
}

# A point passes when a falling Y is at or below the stated low and a rising
# Y at or above the stated high when P1 and N1 close
proc full_sine::passes {level low high} {
    lassign $level fall rise
    return [expr {$fall <= $low && $rise >= $high}]
}

# Largest load that passes at every slew, with every smaller load passing too
proc full_sine::largest_load {levels slews loads low high} {
    set largest 0.0
    foreach load $loads {
        foreach slew $slews {
            if {![passes [dict get $levels $slew $load] $low $high]} {
                return $largest
            }
        }
        set largest $load
    }
    return $largest
}

proc full_sine::main {arguments} {
    variable next_step
    set sweep [expr {[lindex $arguments 0] eq "-sweep"}]
    if {$sweep} {
        set arguments [lrange $arguments 1 end]
    }
    set context [sine::context full_sine $arguments]
    set low [dict get $context low]
    set high [dict get $context high]
    set grid_loads [characterise::loads [dict get $context max_capacitance]]
    set slews $::characterise::slews
    set next_load [expr {[dict get $context max_capacitance] + $next_step}]
    set loads [concat $grid_loads [list $next_load]]
    if {$sweep} {
        set loads [loads [dict get $context max_capacitance]]
    }
    set levels [levels $context $slews $loads]

    set rises {}
    set falls {}
    foreach slew $slews {
        foreach load $grid_loads {
            lassign [dict get $levels $slew [match $loads $load]] fall rise
            set label "[deck::number [expr {$slew * 1e9}]] ns, [deck::number [expr {$load * 1e15}]] fF"
            lappend rises [list [expr {$rise - $high}] $label]
            lappend falls [list [expr {$low - $fall}] $label]
        }
    }
    set misses {}
    foreach slew $slews {
        lassign [dict get $levels $slew [match $loads $next_load]] fall rise
        lappend misses [list [expr {max($high - $rise, $fall - $low)}] \
            "[deck::number [expr {$slew * 1e9}]] ns"]
    }
    lassign [sine::greatest $misses] next_load_miss next_at
    puts "full_sine: at [deck::number [expr {$next_load * 1e15}]] fF the worst miss is at $next_at"

    lassign [sine::least $rises] high_margin high_at
    lassign [sine::least $falls] low_margin low_at
    puts "full_sine: least rise margin at $high_at, least fall margin at $low_at"
    sine::figure high_margin $high_margin
    sine::figure low_margin $low_margin
    sine::figure next_load_miss $next_load_miss
    if {$sweep} {
        sine::figure largest_load_ff [expr {[largest_load $levels $slews $loads $low $high] * 1e15}]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    sine::main full_sine {full_sine::main $argv}
}
