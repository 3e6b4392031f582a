#!/usr/bin/env tclsh
# The paper's input strings through a cell behind MQSERL drivers: tclsh benches/vectors.tcl -cell NAME ?-corner NAME? ?-workers N?

source [file join [file dirname [info script]] sine.tcl]

namespace eval vectors {
    # power-clock rates, with data at a quarter of each and a bit for two periods
    variable rates {200e6 400e6}
    variable bit_periods 2
    # one repeat of the strings settles the cell, the next ones are checked
    variable checked_repeats 2
    # The paper gives no string for the inverter, so it takes the NAND's A,
    # which holds a 0 and moves both ways
    variable strings {zi_mq_inv_1 {A 100}}
}

proc vectors::strings {cell} {
    variable strings
    return [sine::paper_strings $cell $strings]
}

# Vectors for every bit, and the first bit that is checked
proc vectors::plan {strings} {
    variable checked_repeats
    set repeat [sine::string_vectors $strings]
    set vectors {}
    for {set index 0} {$index <= $checked_repeats} {incr index} {
        lappend vectors {*}$repeat
    }
    return [list $vectors [llength $repeat]]
}

# One run: the cell at max_capacitance behind its own drivers
proc vectors::deck {context rate vectors first} {
    variable bit_periods
    set period [expr {1.0 / $rate}]
    set corner [dict get $context corner]
    set cell [dict get $context cell]
    set ports [deck::ports [dict get $context netlist] $cell]
    set supplies [dict create VPHI vphi VPHIB vphib VPWR vpwr VGND vgnd]
    set function [dict get $context function]

    set text "$cell strings at [dict get $corner name], [deck::number [expr {$rate / 1e6}]] MHz\n"
    append text [dict get $context header]
    append text ".param freq=[deck::number $rate]\n"
    append text [sine::clocks ""]
    append text "vvpwr vpwr 0 $::deck::vdd\nvvgnd vgnd 0 0\n"
    append text [sine::input_data $context $vectors $bit_periods $period ""]
    set pins [dict create]
    foreach pin [dict get $context inputs] {
        dict set pins $pin [string tolower $pin]
    }
    append text [sine::input_drivers $context "" "" $pins $supplies]
    set nets [dict merge $supplies $pins [dict create [dict get $context output] y]]
    append text [deck::instance xdut $cell $ports $nets]\n
    append text "cload y 0 [deck::number [dict get $context max_capacitance]]\n"
    append text $::deck::options\n

    append text ".control\n"
    set stop [expr {[llength $vectors] * $bit_periods + 0.3}]
    append text [deck::tran [expr {$stop * $period}] [expr {$period / 500.0}] 2500]\n
    for {set bit $first} {$bit < [llength $vectors]} {incr bit} {
        set at [expr {($bit + 1) * $bit_periods - 1}]
        set pick [expr {[deck::evaluate $function [lindex $vectors $bit]] ? "min" : "max"}]
        set from [sine::closing $period $at]
        set to [expr {$from + $period / 2.0}]
        append text "meas tran bit$bit $pick v(y) from=[deck::number $from] to=[deck::number $to]\n"
        append text "echo \"result p0 bit$bit \$&bit$bit\"\n"
    }
    append text ".endc\n.end\n"
    return $text
}

# Wrong bits and the least margin of {expected level label} triples. A bit
# is wrong when its held level is nearer the other value's stated level than
# its own, and its margin is how far it lies beyond its own stated level.
proc vectors::check {bits low high} {
    if {[llength $bits] == 0} {
        error "vectors: no bits to check"
    }
    set middle [expr {($low + $high) / 2.0}]
    set errors 0
    set margins {}
    foreach bit $bits {
        lassign $bit expected level label
        if {$expected ni {0 1} || ![string is double -strict $level]} {
            error "vectors: garbled bit {$bit}"
        }
        if {$expected} {
            set wrong [expr {$level < $middle}]
            set margin [expr {$level - $high}]
        } else {
            set wrong [expr {$level > $middle}]
            set margin [expr {$low - $level}]
        }
        incr errors $wrong
        lappend margins [list $margin $label]
    }
    return [list $errors [sine::least $margins]]
}

proc vectors::main {arguments} {
    variable rates
    set context [sine::cell_context vectors $arguments]
    set cell [dict get $context cell]
    set function [dict get $context function]
    lassign [plan [strings $cell]] vectors first

    set jobs {}
    set points [dict create]
    set names {}
    for {set bit $first} {$bit < [llength $vectors]} {incr bit} {
        lappend names bit$bit
    }
    foreach rate $rates {
        set name f[expr {round($rate / 1e6)}]
        lappend jobs [list $name [deck $context $rate $vectors $first]]
        dict set points $name p0
    }
    set results [sine::run $context $jobs $points $names]

    set bits {}
    foreach rate $rates {
        set mhz [expr {round($rate / 1e6)}]
        set values [dict get $results f$mhz p0]
        set run {}
        set wanted ""
        set held {}
        for {set bit $first} {$bit < [llength $vectors]} {incr bit} {
            set expected [deck::evaluate $function [lindex $vectors $bit]]
            set level [dict get $values bit$bit]
            lappend run [list $expected $level "$mhz MHz, bit $bit"]
            append wanted $expected
            lappend held [format %.3f $level]
        }
        lassign [check $run [dict get $context low] [dict get $context high]] errors least
        puts [format "vectors: %d MHz clock, %d MHz data, Y %s expected, %d wrong, least margin %.3f V, held %s" \
            $mhz [expr {$mhz / 4}] $wanted $errors [lindex $least 0] [join $held " "]]
        lappend bits {*}$run
    }

    lassign [check $bits [dict get $context low] [dict get $context high]] errors least
    puts "vectors: least margin at [lindex $least 1]"
    sine::figure errors $errors
    sine::figure margin [lindex $least 0]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    sine::main vectors {vectors::main $argv}
}
