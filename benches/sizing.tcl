#!/usr/bin/env tclsh
# Sizing study of an MQSERL cell: tclsh benches/sizing.tcl -cell NAME ?-workers N? ?-out DIR?

source [file join [file dirname [info script]] sine.tcl]

namespace eval sizing {
    variable clock 200e6
    variable load 20e-15
    variable periods_per_bit 2
    variable steps_per_period 500
    variable corners {tt_027C_1v80 ss_n40C_1v80 tt_125C_1v80}
    variable pfet_widths {0.42 0.55 0.65 0.84}
    variable nfet_widths {0.42 0.52 0.65}


    # Groups of devices sized together, by instance name. The complement
    # inverters of the XOR are tried at the inverter's sizes and at the least.
    variable groups {
        zi_mq_nand2_1 {
            cell {XP1 XMPA XMPB XMNA XMNB XN1}
        }
        zi_mq_xor2_1 {
            stage {XP1 XM1 XM2 XM3 XM4 XM5 XM6 XM7 XM8 XN1}
            complements {XPA1 XMPA XMNA XNA1 XPB1 XMPB XMNB XNB1}
        }
    }
    variable fixed_choices {
        complements {{0.84 0.42} {0.42 0.42}}
    }
}

# Candidate {pfet nfet} widths of one group
proc sizing::choices {group} {
    variable fixed_choices
    variable pfet_widths
    variable nfet_widths
    if {[dict exists $fixed_choices $group]} {
        return [dict get $fixed_choices $group]
    }
    set choices {}
    foreach pfet $pfet_widths {
        foreach nfet $nfet_widths {
            lappend choices [list $pfet $nfet]
        }
    }
    return $choices
}

# Every variant as a dict from group to {pfet nfet}
proc sizing::variants {cell} {
    variable groups
    if {![dict exists $groups $cell]} {
        error "sizing: no device groups for $cell"
    }
    set variants {{}}
    dict for {group devices} [dict get $groups $cell] {
        set longer {}
        foreach variant $variants {
            foreach choice [choices $group] {
                lappend longer [dict merge $variant [dict create $group $choice]]
            }
        }
        set variants $longer
    }
    return $variants
}

proc sizing::variant_name {variant} {
    set name ""
    dict for {group choice} $variant {
        append name [format "%s_p%03d_n%03d_" $group \
            [expr {round([lindex $choice 0] * 100)}] [expr {round([lindex $choice 1] * 100)}]]
    }
    return [string trimright $name _]
}

# The schematic with each device of a group at the group's widths. Every
# device must belong to exactly one group.
proc sizing::netlist {cell text variant} {
    variable groups
    set lines {}
    set sized {}
    foreach line [split $text \n] {
        if {[regexp {^(X\S+)\s} $line -> device]} {
            set width ""
            dict for {group devices} [dict get $groups $cell] {
                if {$device in $devices} {
                    lassign [dict get $variant $group] pfet nfet
                    if {[string match *pfet* $line]} {
                        set width $pfet
                    } elseif {[string match *nfet* $line]} {
                        set width $nfet
                    }
                }
            }
            if {$width eq ""} {
                error "sizing: device $device of $cell is in no group"
            }
            if {![regsub {\mw=[0-9.]+} $line "w=$width" line]} {
                error "sizing: device $device of $cell has no width"
            }
            lappend sized $device
        }
        lappend lines $line
    }
    foreach devices [dict values [dict get $groups $cell]] {
        foreach device $devices {
            if {$device ni $sized} {
                error "sizing: $cell has no device $device"
            }
        }
    }
    return [join $lines \n]
}

# Bit values of one input over bits, repeating its string
proc sizing::bits {string count} {
    set bits {}
    for {set index 0} {$index < $count} {incr index} {
        lappend bits [lindex $string [expr {$index % [llength $string]}]]
    }
    return $bits
}

# Values for each power-clock period, each bit held for periods_per_bit
proc sizing::periods {bits} {
    variable periods_per_bit
    set values {}
    foreach bit $bits {
        for {set index 0} {$index < $periods_per_bit} {incr index} {
            lappend values $bit
        }
    }
    return $values
}

# Bits of one pass: the longest string twice over, one to warm up and
# one measured, in whole data cycles of two bits
proc sizing::pass_bits {cell} {
    set length 1
    foreach string [dict values [sine::paper_strings $cell]] {
        set length [expr {$length * [llength $string] / [gcd $length [llength $string]]}]
    }
    if {$length % 2} {
        set length [expr {$length * 2}]
    }
    return $length
}

proc sizing::gcd {a b} {
    while {$b} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    return $a
}

# One run: the cell with each input from a zi_mq_inv_1 schematic driver on
# its own clock sources, so that energy spent on the inputs is counted too
proc sizing::deck {cell variant netlist corner} {
    variable clock
    variable load
    variable steps_per_period
    variable periods_per_bit
    set vdd $::deck::vdd
    set period [expr {1.0 / $clock}]
    set driver_netlist [file join $::sine::root cells zi_mq_inv_1 zi_mq_inv_1.cdl]
    set strings [sine::paper_strings $cell]
    set inputs [dict keys $strings]
    set count [expr {2 * [pass_bits $cell]}]

    set text [deck::header "$cell sizing [variant_name $variant] at [dict get $corner name]" $corner $netlist]
    if {$cell ne "zi_mq_inv_1"} {
        append text ".include \"$driver_netlist\"\n"
    }
    append text ".param freq=[deck::number $clock]\n"
    append text [sine::clocks _d]
    append text [sine::clocks _t]
    append text "vvpwr_d vpwr_d 0 $vdd\nvvpwr_t vpwr_t 0 $vdd\n"

    set driver_ports [deck::ports $driver_netlist zi_mq_inv_1]
    set ports [deck::ports $netlist $cell]
    set nets [dict create Y y VPHI vphi_t VPHIB vphib_t VPWR vpwr_t VGND 0]
    foreach input $inputs {
        set net [string tolower $input]
        set bits [bits [dict get $strings $input] $count]
        set inverted {}
        foreach bit $bits {
            lappend inverted [expr {!$bit}]
        }
        append text [sine::data_source vdata_$net data_$net [periods $inverted] $period]\n
        set driver_nets [dict create A data_$net Y $net VPHI vphi_d VPHIB vphib_d VPWR vpwr_d VGND 0]
        append text [deck::instance xdrive_$net zi_mq_inv_1 $driver_ports $driver_nets]\n
        dict set nets $input $net
    }
    append text [deck::instance xdut $cell $ports $nets]\n
    append text "cload y 0 [deck::number $load]\n"
    append text $::deck::options\n

    set first [expr {[pass_bits $cell] * $periods_per_bit}]
    set last [expr {$count * $periods_per_bit}]
    set stop [expr {($last + 0.5) * $period}]
    append text ".control\n"
    append text [deck::tran $stop [expr {$period / $steps_per_period}] \
        [expr {round(($last + 0.5) * $steps_per_period)}]]\n
    set start [sine::trough $period $first]
    set end [sine::trough $period $last]
    append text [mqserl::energy_lines cell {vvphi_t vphi_t vvphib_t vphib_t vvpwr_t vpwr_t} $start $end]
    append text [mqserl::energy_lines drivers {vvphi_d vphi_d vvphib_d vphib_d vvpwr_d vpwr_d} $start $end]

    # level as the first E of every measured bit closes, and the held level
    # in the H after its last E
    set names {cell drivers}
    foreach {index value} [held_bits $cell] {
        set closing [sine::closing $period [expr {$index * $periods_per_bit}]]
        append text "meas tran settled$index find v(y) at=[deck::number $closing]\n"
        lappend names settled$index
        set after [expr {($index + 1) * $periods_per_bit - 1}]
        set from [sine::closing $period $after]
        set to [expr {[sine::trough $period [expr {$after + 1}]] + $period / 4.0}]
        set pick [expr {$value ? "min" : "max"}]
        append text "meas tran held$index $pick v(y) from=[deck::number $from] to=[deck::number $to]\n"
        lappend names held$index
    }
    foreach name $names {
        append text "echo \"result p0 $name \$&$name\"\n"
    }
    append text ".endc\n.end\n"
    return [list $text $names]
}

# Measured bits and the output each must hold, as index value pairs
proc sizing::held_bits {cell} {
    set spec [characterise::read_spec [file join $::sine::root cells $cell $cell.char]]
    set pass [pass_bits $cell]
    set held {}
    for {set index $pass} {$index < 2 * $pass} {incr index} {
        set vector [dict create]
        dict for {input string} [sine::paper_strings $cell] {
            dict set vector $input [lindex [bits $string [expr {$index + 1}]] end]
        }
        lappend held $index [deck::evaluate [dict get $spec function] $vector]
    }
    return $held
}

# Variant of least mean energy among those whose least margin is not
# negative, from {name energy margin} triples, or empty if none
proc sizing::best {summaries} {
    set best ""
    foreach summary $summaries {
        lassign $summary name energy margin
        if {![string is double -strict $energy] || ![string is double -strict $margin]} {
            error "sizing: garbled summary $summary"
        }
        if {$margin >= 0 && ($best eq "" || $energy < [lindex $best 1])} {
            set best $summary
        }
    }
    return $best
}

proc sizing::main {arguments} {
    variable corners
    variable periods_per_bit
    set cell ""
    set workers 3
    set out ""
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments argument]
        switch -- $argument {
            -cell {set arguments [lassign $arguments cell]}
            -workers {set arguments [lassign $arguments workers]}
            -out {set arguments [lassign $arguments out]}
            default {error "sizing: unknown argument $argument"}
        }
    }
    if {$cell eq ""} {
        error "sizing: no cell; give -cell NAME"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "sizing: PDK_ROOT is not set"
    }
    if {$out eq ""} {
        set out [file join $::sine::root build studies sizing $cell]
    }
    set settings [config::read_toml [file join $::sine::root signoff library.toml]]
    lassign [dict get $settings levels zi_mq_inv_1 Y] low high
    set chan [open [file join $::sine::root cells $cell $cell.cdl] r]
    set schematic [read $chan]
    close $chan

    # one run for each variant and corner
    set queue {}
    set names [dict create]
    foreach variant [variants $cell] {
        set name [variant_name $variant]
        foreach corner $corners {
            set dir [file join $out $name $corner]
            file delete -force $dir
            runqueue::prepare $dir
            set netlist [file join $dir $cell.spice]
            set chan [open $netlist w]
            puts $chan [netlist $cell $schematic $variant]
            close $chan
            lassign [deck $cell $variant $netlist [deck::corner $corner]] text run_names
            set chan [open [file join $dir deck.sp] w]
            puts -nonewline $chan $text
            close $chan
            lappend queue [list $name/$corner $dir deck.sp]
            dict set names $name/$corner $run_names
        }
    }
    set outcome [runqueue::run $queue $workers]

    # energy per data cycle of two bits, and the worst held level
    set cycles [expr {[pass_bits $cell] / 2.0}]
    set rows [list "# variant corner cell_fj drivers_fj total_fj least_high_v greatest_low_v margin_v"]
    set summaries {}
    foreach variant [variants $cell] {
        set name [variant_name $variant]
        set margin_least ""
        set totals {}
        foreach corner $corners {
            lassign [dict get $outcome $name/$corner] status log
            if {$status ne "ok"} {
                error "sizing: $name at $corner: $status (see $log)"
            }
            set values [dict get [measure::read $log p0 [dict get $names $name/$corner]] p0]
            set highs {}
            set lows {}
            foreach {index value} [held_bits $cell] {
                foreach level [list [dict get $values held$index] [dict get $values settled$index]] {
                    lappend [expr {$value ? "highs" : "lows"}] [list $level $index]
                }
            }
            set least_high [lindex [sine::least $highs] 0]
            set greatest_low [lindex [sine::greatest $lows] 0]
            set margin [expr {min($least_high - $high, $low - $greatest_low)}]
            set cell_fj [expr {[dict get $values cell] * 1e15 / $cycles}]
            set drivers_fj [expr {[dict get $values drivers] * 1e15 / $cycles}]
            lappend rows [format "%-44s %-13s %8.3f %8.3f %8.3f %7.4f %7.4f %7.4f" $name $corner \
                $cell_fj $drivers_fj [expr {$cell_fj + $drivers_fj}] $least_high $greatest_low $margin]
            if {$margin_least eq "" || $margin < $margin_least} {
                set margin_least $margin
            }
            lappend totals [expr {$cell_fj + $drivers_fj}]
        }
        lappend summaries [list $name [expr {[tcl::mathop::+ {*}$totals] / [llength $totals]}] $margin_least]
    }
    set table [open [file join $out sizing.txt] w]
    puts $table [join $rows \n]
    close $table
    puts [join $rows \n]
    set best [best $summaries]
    if {$best eq ""} {
        error "no variant of $cell keeps the stated swing at every corner"
    }
    puts [format "sizing: least energy with the swing kept: %s, %.3f fJ over the corners, margin %.4f V" {*}$best]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    sine::main sizing {sizing::main $argv}
}
