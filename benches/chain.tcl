#!/usr/bin/env tclsh
# Depth of an MQSERL path that settles in one E: tclsh benches/chain.tcl ?-corner NAME? ?-lead CELL?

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
    # a path led by another cell, held to the 400 MHz depth with 5 fF
    variable lead_stages 4
    variable lead_frequencies {400e6}
}

# Deck of the chain, or with lead set of a path whose first stage is that
# cell, {cell ports pin side} with the other inputs tied to the rails as
# side gives them
proc chain::deck {context frequency load {stages ""} {lead ""}} {
    variable values
    variable fall_period
    if {$stages eq ""} {
        set stages $chain::stages
    }
    set period [expr {1.0 / $frequency}]
    set corner [dict get $context corner]
    set netlist [dict get $context netlist]
    if {[dict exists $context driver_netlist]} {
        set netlist [dict get $context driver_netlist]
    }
    set ports [deck::ports $netlist zi_mq_inv_1]
    set supplies [dict create VPHI vphi VPHIB vphib VPWR vpwr VGND vgnd]

    if {$lead eq ""} {
        set text "zi_mq_inv_1 chain"
    } else {
        lassign $lead cell lead_ports pin side
        set text "$cell $pin then zi_mq_inv_1"
    }
    append text " at [dict get $corner name], [deck::number [expr {$frequency / 1e6}]] MHz\n"
    append text [dict get $context header]
    append text ".param freq=[deck::number $frequency]\n"
    append text [sine::clocks ""]
    append text "vvpwr vpwr 0 $::deck::vdd\nvvgnd vgnd 0 0\n"
    append text [sine::data_source vdata s0 $values $period]\n
    for {set stage 1} {$stage <= $stages} {incr stage} {
        set input s[expr {$stage - 1}]
        if {$stage == 1 && $lead ne ""} {
            set nets [dict merge $supplies [dict create $pin $input Y s1]]
            dict for {other value} $side {
                set net side_[string tolower $other]
                append text "v$net $net 0 [expr {$value * $::deck::vdd}]\n"
                dict set nets $other $net
            }
            append text [deck::instance x1 $cell $lead_ports $nets]\n
        } else {
            set nets [dict merge $supplies [dict create A $input Y s$stage]]
            append text [deck::instance x$stage zi_mq_inv_1 $ports $nets]\n
        }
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
# the input moved. Every stage after the first inverts, and the first one
# too unless lead_inverts is 0. levels lists the stages' voltages in order.
proc chain::depth {levels input low high {lead_inverts 1}} {
    set depth 0
    set stage 1
    foreach level $levels {
        set inversions [expr {$stage - 1 + ($lead_inverts ? 1 : 0)}]
        set value [expr {$inversions % 2 == 0 ? $input : !$input}]
        if {($value && $level < $high) || (!$value && $level > $low)} {
            break
        }
        incr depth
        incr stage
    }
    return $depth
}

# Levels of every stage at the close of each edge's E, as edge -> levels
proc chain::levels {values stages} {
    set result [dict create]
    foreach edge {rise fall} {
        set levels {}
        for {set stage 1} {$stage <= $stages} {incr stage} {
            lappend levels [dict get $values $edge$stage]
        }
        dict set result $edge $levels
    }
    return $result
}

proc chain::names {stages} {
    set names {}
    foreach edge {rise fall} {
        for {set stage 1} {$stage <= $stages} {incr stage} {
            lappend names $edge$stage
        }
    }
    return $names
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
    set results [sine::run $context $jobs $points [names $stages]]

    set depths [dict create]
    dict for {name figure} $figures {
        dict for {edge levels} [levels [dict get $results $name p0] $stages] {
            set input [expr {$edge eq "rise"}]
            dict set depths $figure $edge \
                [list [depth $levels $input [dict get $context low] [dict get $context high]] $levels]
        }
    }
    return $depths
}

# Depths of the paths that a lead cell starts, one for each input and side
# state that moves its output, with 5 fF on each stage: a list of
# {frequency pin side edge depth levels}
proc chain::lead_depths {context} {
    variable lead_stages
    variable lead_frequencies
    variable wire
    set cell [dict get $context cell]
    set lead_ports [deck::ports [dict get $context netlist] $cell]
    set jobs {}
    set paths [dict create]
    foreach frequency $lead_frequencies {
        foreach pair [mqserl::sensitising $context] {
            lassign $pair pin side
            set high [dict merge $side [dict create $pin 1]]
            set inverts [expr {![deck::evaluate [dict get $context function] $high]}]
            set name f[expr {round($frequency / 1e6)}]_[string tolower $pin][join [dict values $side] ""]
            set lead [list $cell $lead_ports $pin $side]
            lappend jobs [list $name [deck $context $frequency $wire $lead_stages $lead]]
            dict set paths $name [list $frequency $pin $side $inverts]
        }
    }
    set results [sine::run $context $jobs [dict map {name path} $paths {set path p0}] [names $lead_stages]]

    set depths {}
    dict for {name path} $paths {
        lassign $path frequency pin side inverts
        dict for {edge levels} [levels [dict get $results $name p0] $lead_stages] {
            set input [expr {$edge eq "rise"}]
            set depth [depth $levels $input [dict get $context low] [dict get $context high] $inverts]
            lappend depths [list $frequency $pin $side $edge $depth $levels]
        }
    }
    return $depths
}

# Least depth of the lead paths at one frequency
proc chain::least_depth {depths frequency} {
    set least {}
    foreach path $depths {
        lassign $path at pin side edge depth
        if {$at == $frequency} {
            lappend least [list $depth $pin$edge]
        }
    }
    if {[llength $least] == 0} {
        error "chain: no lead path at [deck::number [expr {$frequency / 1e6}]] MHz"
    }
    return [lindex [sine::least $least] 0]
}

proc chain::main {arguments} {
    variable frequencies
    variable lead_frequencies
    variable wire
    set index [lsearch -exact $arguments -lead]
    if {$index >= 0} {
        if {$index + 1 >= [llength $arguments]} {
            error "-lead needs a cell"
        }
        set arguments [lreplace $arguments $index $index -cell]
        set context [sine::cell_context chain $arguments]
        set depths [lead_depths $context]
        foreach frequency $lead_frequencies {
            set mhz [expr {round($frequency / 1e6)}]
            foreach path $depths {
                lassign $path at pin side edge depth levels
                if {$at != $frequency} {
                    continue
                }
                set held [lmap {other value} $side {string cat " with " $other = $value}]
                puts [format "chain: %d MHz, %s fF on each stage, %s from %s%s, input %s: %d stages, levels %s" \
                    $mhz [deck::number [expr {$wire * 1e15}]] [dict get $context cell] $pin \
                    [join $held ""] $edge $depth [join [lmap level $levels {format %.3f $level}] " "]]
            }
            sine::figure depth_$mhz [least_depth $depths $frequency]
        }
        return
    }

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
