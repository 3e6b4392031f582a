#!/usr/bin/env tclsh
# Depth of a zi_mq_inv_1 chain that settles in one E: tclsh benches/chain.tcl ?-corner NAME?

source [file join [file dirname [info script]] sine.tcl]

namespace eval chain {
    variable stages 8
    variable frequencies {200e6 400e6}
    # wire on each stage, besides the next stage's input
    variable wire 5e-15
    # the chain settles for six periods before each change of its input
    variable values {0 0 0 0 0 0 1 1 1 1 1 1 0}
    variable rise_period 6
    variable fall_period 12
}

proc chain::deck {context frequency load} {
    variable stages
    variable values
    variable fall_period
    set period [expr {1.0 / $frequency}]
    set corner [dict get $context corner]
    set ports [deck::ports [dict get $context netlist] zi_mq_inv_1]

    set text "zi_mq_inv_1 chain at [dict get $corner name], [deck::number [expr {$frequency / 1e6}]] MHz\n"
    append text [dict get $context header]
    append text ".param freq=[deck::number $frequency]\n"
    append text [sine::clocks ""]
    append text "vvpwr vpwr 0 $::deck::vdd\nvvgnd vgnd 0 0\n"
    append text [sine::data_source vdata s0 $values $period]\n
    for {set stage 1} {$stage <= $stages} {incr stage} {
        set nets [dict create A s[expr {$stage - 1}] Y s$stage VPHI vphi VPHIB vphib VPWR vpwr VGND vgnd]
        append text [deck::instance x$stage zi_mq_inv_1 $ports $nets]\n
        append text "cwire$stage s$stage 0 [deck::number $load]\n"
    }
    append text $::deck::options\n

    append text ".control\n"
    append text [deck::tran [expr {($fall_period + 0.8) * $period}] [expr {$period / 500.0}] 2500]\n
    foreach {edge at} [list rise [set chain::rise_period] fall $fall_period] {
        set time [sine::closing $period $at]
        for {set stage 1} {$stage <= $stages} {incr stage} {
            append text "meas tran ${edge}$stage find v(s$stage) at=[deck::number $time]\n"
            append text "echo \"result p0 ${edge}$stage \$&${edge}$stage\"\n"
        }
    }
    append text ".endc\n.end\n"
    return $text
}

# Leading stages that reach the stated swing by the close of the E in which
# the input moved. Stage k holds the input's new value when k is even and
# its complement when k is odd. levels lists the stages' voltages in order.
proc chain::depth {levels input low high} {
    set depth 0
    set stage 1
    foreach level $levels {
        set value [expr {$stage % 2 == 0 ? $input : !$input}]
        if {($value && $level < $high) || (!$value && $level > $low)} {
            break
        }
        incr depth
        incr stage
    }
    return $depth
}

# Depths of every frequency and load, as figure -> edge -> {depth levels},
# where figure is depth_MHZ for 5 fF on each stage and depth_MHZ_max for
# max_capacitance
proc chain::depths {context} {
    variable stages
    variable frequencies
    variable wire
    set loads [list $wire [dict get $context max_capacitance]]
    set jobs {}
    set points [dict create]
    set figures [dict create]
    foreach frequency $frequencies {
        foreach load $loads suffix {"" _max} {
            set name f[expr {round($frequency / 1e6)}]_c[deck::number [expr {$load * 1e15}]]
            lappend jobs [list $name [deck $context $frequency $load]]
            dict set points $name p0
            dict set figures $name depth_[expr {round($frequency / 1e6)}]$suffix
        }
    }
    set names {}
    foreach edge {rise fall} {
        for {set stage 1} {$stage <= $stages} {incr stage} {
            lappend names $edge$stage
        }
    }
    set results [sine::run $context $jobs $points $names]

    set depths [dict create]
    dict for {name figure} $figures {
        set values [dict get $results $name p0]
        foreach edge {rise fall} input {1 0} {
            set levels {}
            for {set stage 1} {$stage <= $stages} {incr stage} {
                lappend levels [dict get $values $edge$stage]
            }
            dict set depths $figure $edge \
                [list [depth $levels $input [dict get $context low] [dict get $context high]] $levels]
        }
    }
    return $depths
}

proc chain::main {arguments} {
    variable frequencies
    variable wire
    set context [sine::context chain $arguments]
    set depths [depths $context]
    foreach frequency $frequencies {
        set mhz [expr {round($frequency / 1e6)}]
        foreach load [list $wire [dict get $context max_capacitance]] suffix {"" _max} {
            set least {}
            foreach edge {rise fall} {
                lassign [dict get $depths depth_$mhz$suffix $edge] depth levels
                lappend least [list $depth $edge]
                puts [format "chain: %d MHz, %s fF on each stage, input %s: %d stages, levels %s" \
                    $mhz [deck::number [expr {$load * 1e15}]] $edge $depth \
                    [join [lmap level $levels {format %.3f $level}] " "]]
            }
            sine::figure depth_$mhz$suffix [lindex [sine::least $least] 0]
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    sine::main chain {chain::main $argv}
}
