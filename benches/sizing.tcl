#!/usr/bin/env tclsh
# Sizing study of an MQSERL cell over every corner: tclsh benches/sizing.tcl -cell NAME ?-low V -high V? ?-workers N? ?-out DIR?

source [file join [file dirname [info script]] swing.tcl]
source [file join [file dirname [info script]] full_sine.tcl]
source [file join [file dirname [info script]] chain.tcl]

namespace eval sizing {
    variable clock 200e6
    variable load 20e-15
    variable periods_per_bit 2
    variable steps_per_period 500
    variable corner_file {signoff zirad_corners.limits.toml}
    # contacted diffusion beyond a gate, as the generators draw it
    variable diffusion_length 0.265
    variable pfet_widths {0.42 0.55 0.65 0.84}
    variable nfet_widths {0.42 0.52 0.65}
    variable flavours {hvt mixed std}
    variable hvt_pfet sky130_fd_pr__pfet_01v8_hvt
    variable std_pfet sky130_fd_pr__pfet_01v8
    variable nfet sky130_fd_pr__nfet_01v8
    # Without Liberty, as at the make-corners points, the logic check holds
    # each input state 6 ns and reads the output 5.4 ns into it, with edges
    # of about 60 ps and 2 fF on the output. A variant must settle every
    # driven node to its target level by then.
    variable settle_slot 6e-9
    variable settle_time 5.4e-9
    variable settle_edge 60e-12
    variable settle_load 2e-15
    # max_capacitance and the depth rule are set at this corner
    variable drive_corner ss_n40C_1v80
    # Variants in one deck of the static check. Setup time grows faster than
    # the device count past a few dozen instances, so larger decks are slower.
    variable dc_batch 12

    # The paper gives no string for the inverter, so it takes the NAND's A,
    # as the vectors bench does
    variable strings {zi_mq_inv_1 {A 100}}

    # Device groups sized together, by instance name. A pfet group also has
    # a flavour, and in the mixed flavour its clock pfets stay hvt. A group
    # may narrow its widths or flavours to what a layout of the cell can
    # hold. The NAND's pull-up is hvt only, because standard data pfets
    # beside an hvt P1 need a fifth site. The XOR's stage pfets share one
    # hvt band, and its complement pfets share the lower band in either
    # threshold, 0.57 um below the stage's hvtp.
    variable groups {
        zi_mq_inv_1 {
            pullup {kind pfet devices {XP1 XMP} clock {XP1}}
            pulldown {kind nfet devices {XMN XN1}}
        }
        zi_mq_nand2_1 {
            pullup {kind pfet devices {XP1 XMPA XMPB} clock {XP1} flavours {hvt}}
            pulldown {kind nfet devices {XMNA XMNB XN1}}
        }
        zi_mq_xor2_1 {
            stage_pullup {kind pfet devices {XP1 XM1 XM2 XM3 XM4} clock {XP1} widths {0.55 0.65 0.84} flavours {hvt}}
            stage_pulldown {kind nfet devices {XM5 XM6 XM7 XM8 XN1} widths {0.42 0.52}}
            complement_pullup {kind pfet devices {XPA1 XMPA XPB1 XMPB} clock {XPA1 XPB1} flavours {hvt std}}
            complement_pulldown {kind nfet devices {XMNA XNA1 XMNB XNB1} widths {0.42 0.52}}
        }
    }

    # Nodes that drive a gate or a pin, with the value each must hold
    variable driven_nodes {
        zi_mq_inv_1 {Y !A}
        zi_mq_nand2_1 {Y !(A&B)}
        zi_mq_xor2_1 {Y A^B AN !A BN !B}
    }
}

# Corners of a sign-off configuration, every one at the decks' supply
proc sizing::corners {file} {
    set corners [dict get [config::read_toml $file] corners]
    if {[llength $corners] == 0} {
        error "sizing: [file tail $file] names no corners"
    }
    foreach corner $corners {
        if {[dict get [deck::corner $corner] vdd] != $::deck::vdd} {
            error "sizing: corner $corner is not at the $::deck::vdd V that the decks drive"
        }
    }
    return $corners
}

proc sizing::groups {cell} {
    variable groups
    if {![dict exists $groups $cell]} {
        error "sizing: no device groups for $cell"
    }
    return [dict get $groups $cell]
}

# Candidate choices of one group: {flavour width} for pfets, a width for nfets
proc sizing::choices {group} {
    variable pfet_widths
    variable nfet_widths
    variable flavours
    set kind [dict get $group kind]
    if {[dict exists $group widths]} {
        set widths [dict get $group widths]
    } elseif {$kind eq "pfet"} {
        set widths $pfet_widths
    } else {
        set widths $nfet_widths
    }
    if {$kind eq "nfet"} {
        return $widths
    }
    set names $flavours
    if {[dict exists $group flavours]} {
        set names [dict get $group flavours]
    }
    set choices {}
    foreach flavour $names {
        foreach width $widths {
            lappend choices [list $flavour $width]
        }
    }
    return $choices
}

# Every variant as a dict from group name to its choice
proc sizing::variants {cell} {
    set variants {{}}
    dict for {name group} [groups $cell] {
        set longer {}
        foreach variant $variants {
            foreach choice [choices $group] {
                lappend longer [dict merge $variant [dict create $name $choice]]
            }
        }
        set variants $longer
    }
    return $variants
}

proc sizing::variant_name {cell variant} {
    set parts {}
    dict for {name group} [groups $cell] {
        set choice [dict get $variant $name]
        if {[dict get $group kind] eq "pfet"} {
            lassign $choice flavour width
            lappend parts $name $flavour [format p%03d [expr {round($width * 100)}]]
        } else {
            lappend parts $name [format n%03d [expr {round($choice * 100)}]]
        }
    }
    return [join $parts _]
}

proc sizing::pfet_model {flavour clock} {
    variable hvt_pfet
    variable std_pfet
    switch -- $flavour {
        hvt {return $hvt_pfet}
        std {return $std_pfet}
        mixed {return [expr {$clock ? $hvt_pfet : $std_pfet}]}
    }
    error "sizing: unknown flavour $flavour"
}

# The schematic with every device at its group's width and flavour. Every
# device must belong to exactly one group.
proc sizing::netlist {cell text variant} {
    variable nfet
    set groups [groups $cell]
    set lines {}
    set sized {}
    foreach line [split $text \n] {
        if {[regexp {^(X\S+)\s} $line -> device]} {
            set owners [dict keys [dict filter $groups script {name group} {
                expr {$device in [dict get $group devices]}
            }]]
            if {[llength $owners] == 0} {
                error "sizing: device $device of $cell is in no group"
            }
            if {[llength $owners] > 1} {
                error "sizing: device $device of $cell is in groups [join $owners {, }]"
            }
            set name [lindex $owners 0]
            set group [dict get $groups $name]
            set choice [dict get $variant $name]
            if {[dict get $group kind] eq "pfet"} {
                lassign $choice flavour width
                set clock [expr {[dict exists $group clock] && $device in [dict get $group clock]}]
                set model [pfet_model $flavour $clock]
                if {![regsub {\msky130_fd_pr__pfet_01v8(_hvt)?(?=\s)} $line $model line]} {
                    error "sizing: device $device of $cell is in pfet group $name but is no pfet"
                }
            } else {
                set width $choice
                if {![regexp "\\m${nfet}(?=\\s)" $line]} {
                    error "sizing: device $device of $cell is in nfet group $name but is no $nfet"
                }
            }
            if {![regsub {\mw=[0-9.]+} $line "w=$width" line]} {
                error "sizing: device $device of $cell has no width"
            }
            lappend sized $device
        }
        lappend lines $line
    }
    dict for {name group} $groups {
        foreach device [dict get $group devices] {
            if {$device ni $sized} {
                error "sizing: $cell has no device $device"
            }
        }
    }
    return [diffusion [join $lines \n]]
}

# Drain and source junctions for a device line that has none, as if each
# side were a contacted end of diffusion_length. A schematic without them
# has no junction capacitance, and its held levels at a 4 MHz power clock
# then read 25 to 50 mV worse than the drawn cells'.
proc sizing::diffusion {text} {
    variable diffusion_length
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^X\S+\s} $line] && ![regexp {\mad=} $line]} {
            if {![regexp {\mw=([0-9.]+)} $line -> width]} {
                error "sizing: device line has no width: $line"
            }
            set area [format %.5g [expr {$width * $diffusion_length}]]
            set perimeter [format %.5g [expr {2 * ($width + $diffusion_length)}]]
            append line " ad=$area as=$area pd=$perimeter ps=$perimeter"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# The same netlist with the subcircuit under another name, so that many
# variants share one deck
proc sizing::renamed {cell text name} {
    set count [regsub -all -nocase -line "^(\\.(subckt|ends)\\s+)$cell\\M" $text "\\1$name" text]
    if {$count == 0} {
        error "sizing: no subcircuit $cell to rename"
    }
    return $text
}

# Input strings of a cell, as pin -> list of bits
proc sizing::strings {cell} {
    variable strings
    return [sine::paper_strings $cell $strings]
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
    foreach string [dict values [strings $cell]] {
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

# Measured bits and the output each must hold, as index value pairs
proc sizing::held_bits {cell} {
    set spec [characterise::read_spec [file join $::sine::root cells $cell $cell.char]]
    set pass [pass_bits $cell]
    set held {}
    for {set index $pass} {$index < 2 * $pass} {incr index} {
        set vector [dict create]
        dict for {input string} [strings $cell] {
            dict set vector $input [lindex [bits $string [expr {$index + 1}]] end]
        }
        lappend held $index [deck::evaluate [dict get $spec function] $vector]
    }
    return $held
}

# How far a level lies beyond the target of its value
proc sizing::level_margin {level value low high} {
    foreach number [list $level $low $high] {
        if {![string is double -strict $number]} {
            error "sizing: garbled level '$number'"
        }
    }
    return [expr {$value ? $level - $high : $low - $level}]
}

# Reading of least margin from {margin where...} readings
proc sizing::least_margin {readings} {
    if {[llength $readings] == 0} {
        error "sizing: no margins to take the least of"
    }
    foreach reading $readings {
        if {![string is double -strict [lindex $reading 0]]} {
            error "sizing: garbled margin in '$reading'"
        }
    }
    return [sine::least $readings]
}

# Static check at one corner: every variant of a batch at every input
# vector, with VPHI held high, VPHIB low and each input at its target level.
# Each variant is one instance, and the vectors are set with alter, because
# setting up the kit's models for each device takes most of the run.
proc sizing::dc_deck {cell ports inputs output batch corner netlist low high} {
    variable driven_nodes
    set vdd $::deck::vdd
    set text [deck::header "$cell sizing, static levels at [dict get $corner name]" $corner $netlist]
    append text "vvphi vphi 0 $vdd\nvvphib vphib 0 0\nvvpwr vpwr 0 $vdd\n"
    set nets [dict create VPHI vphi VPHIB vphib VPWR vpwr VGND 0]
    foreach pin $inputs {
        set net in_[string tolower $pin]
        append text "v$net $net 0 $low\n"
        dict set nets $pin $net
    }
    foreach index $batch {
        dict set nets $output y_v$index
        append text [deck::instance xv$index ${cell}_v$index $ports $nets]\n
    }
    append text $::deck::options\n

    append text ".control\n"
    set probes {}
    set count 0
    foreach vector [deck::vectors $inputs] {
        set vector_name [deck::vector_name $vector]
        dict for {pin value} $vector {
            append text "alter vin_[string tolower $pin] = [expr {$value ? $high : $low}]\n"
        }
        # An op that fails leaves the last plot current, so every plot is
        # dropped first and a failed op reads as missing levels.
        append text "destroy all\nop\n"
        foreach index $batch {
            foreach {node function} [dict get $driven_nodes $cell] {
                set net [expr {$node eq $output ? "y_v$index" : "xv$index.[string tolower $node]"}]
                set probe v${index}_${vector_name}_$node
                append text "let r$count = v($net)\necho \"result p0 $probe \$&r$count\"\n"
                lappend probes $probe
                incr count
            }
        }
    }
    append text ".endc\n.end\n"
    return [list $text $probes]
}

# Static margins of one variant, as {margin corner vector node} readings.
# values: corner -> VECTOR_NODE -> level.
proc sizing::dc_readings {cell inputs values low high} {
    variable driven_nodes
    set readings {}
    dict for {corner levels} $values {
        foreach vector [deck::vectors $inputs] {
            set vector_name [deck::vector_name $vector]
            foreach {node function} [dict get $driven_nodes $cell] {
                if {![dict exists $levels ${vector_name}_$node]} {
                    error "sizing: no level of $node for $vector_name at $corner"
                }
                set level [dict get $levels ${vector_name}_$node]
                set value [deck::evaluate $function $vector]
                lappend readings [list [level_margin $level $value $low $high] $corner $vector_name $node]
            }
        }
    }
    return $readings
}

# One energy run: the cell with each input from a zi_mq_inv_1 driver on
# its own clock sources, so that energy spent on the inputs is counted too.
# The inverter's drivers are the variant itself.
proc sizing::energy_deck {cell name netlist driver_netlist corner} {
    variable clock
    variable load
    variable steps_per_period
    variable periods_per_bit
    set vdd $::deck::vdd
    set period [expr {1.0 / $clock}]
    set strings [strings $cell]
    set count [expr {2 * [pass_bits $cell]}]

    set text [deck::header "$cell sizing $name, energy at [dict get $corner name]" $corner $netlist]
    if {$driver_netlist ne $netlist} {
        append text ".include \"$driver_netlist\"\n"
    }
    append text ".param freq=[deck::number $clock]\n"
    append text [sine::clocks _d]
    append text [sine::clocks _t]
    append text "vvpwr_d vpwr_d 0 $vdd\nvvpwr_t vpwr_t 0 $vdd\n"

    set driver_ports [deck::ports $driver_netlist zi_mq_inv_1]
    set ports [deck::ports $netlist $cell]
    set nets [dict create Y y VPHI vphi_t VPHIB vphib_t VPWR vpwr_t VGND 0]
    dict for {input string} $strings {
        set net [string tolower $input]
        set inverted [lmap bit [bits $string $count] {expr {!$bit}}]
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
    append text ".control\n"
    append text [deck::tran [expr {($last + 0.5) * $period}] [expr {$period / $steps_per_period}] \
        [expr {round(($last + 0.5) * $steps_per_period)}]]\n
    set start [sine::trough $period $first]
    set end [sine::trough $period $last]
    append text [mqserl::energy_lines cell {vvphi_t vphi_t vvphib_t vphib_t vvpwr_t vpwr_t} $start $end]
    append text [mqserl::energy_lines drivers {vvphi_d vphi_d vvphib_d vphib_d vvpwr_d vpwr_d} $start $end]

    # Y as the first E of every measured bit closes
    set names {cell drivers}
    foreach {index value} [held_bits $cell] {
        set closing [sine::closing $period [expr {$index * $periods_per_bit}]]
        append text "meas tran settled$index find v(y) at=[deck::number $closing]\n"
        lappend names settled$index
    }
    foreach measure $names {
        append text "echo \"result p0 $measure \$&$measure\"\n"
    }
    append text ".endc\n.end\n"
    return [list $text $names]
}

# Mean energy per data cycle over the corners, and the settled readings as
# {margin corner bit}. values: corner -> measure -> value.
proc sizing::energy_summary {cell values low high} {
    set cycles [expr {[pass_bits $cell] / 2.0}]
    set totals {}
    set readings {}
    dict for {corner measures} $values {
        set total 0.0
        foreach part {cell drivers} {
            set joules [dict get $measures $part]
            if {![string is double -strict $joules]} {
                error "sizing: garbled energy '$joules' at $corner"
            }
            set total [expr {$total + $joules * 1e15 / $cycles}]
        }
        lappend totals $total
        foreach {index value} [held_bits $cell] {
            lappend readings [list [level_margin [dict get $measures settled$index] $value $low $high] \
                $corner bit$index]
        }
    }
    if {[llength $totals] == 0} {
        error "sizing: no energy to average"
    }
    return [list [expr {[tcl::mathop::+ {*}$totals] / [llength $totals]}] $readings]
}

# Context of the swing bench's deck for one variant at one corner
proc sizing::swing_context {cell spec netlist driver_netlist corner} {
    set header [deck::header "$cell sizing" $corner $netlist]
    regsub {^\*[^\n]*\n} $header "" header
    if {$driver_netlist ne $netlist} {
        append header ".include \"$driver_netlist\"\n"
    }
    return [dict create corner $corner cell $cell netlist $netlist driver_netlist $driver_netlist \
        header $header inputs [dict get $spec inputs] output [dict get $spec output] \
        function [dict get $spec function]]
}

# Swing jobs of one variant, each corner at every frequency of the swing
# bench, and the run list that swing::envelope takes
proc sizing::swing_jobs {cell spec netlist driver_netlist corners tag dir} {
    set loads [swing_loads [dict get $spec max_capacitance]]
    set vectors [swing::vectors [dict get $spec inputs] [dict get $spec function]]
    set held [swing::held_periods $vectors [dict get $spec function]]
    set names [swing::names $held [llength $loads]]
    set jobs {}
    set runs {}
    foreach corner $corners {
        set context [swing_context $cell $spec $netlist $driver_netlist [deck::corner $corner]]
        foreach frequency $::swing::frequencies {
            set megahertz [expr {round($frequency / 1e6)}]
            set run $tag/$corner/f$megahertz
            lappend jobs [list $run [file join $dir $corner f$megahertz] \
                [swing::deck $context $frequency $loads $vectors] $names]
            lappend runs $run $corner/${megahertz}MHz
        }
    }
    return [list $jobs $runs $loads $held]
}

# The swing bench's loads up to max_capacitance, the receiver included
proc sizing::swing_loads {max_capacitance} {
    set loads {}
    foreach load [swing::loads $max_capacitance] {
        if {$load eq "receiver" || $load <= $max_capacitance} {
            lappend loads $load
        }
    }
    return $loads
}

# Least swing margin from the swing bench's envelope, as {margin where}
proc sizing::swing_margin {results runs loads held low high} {
    lassign [swing::envelope $results $runs $loads $held] highs lows
    set readings {}
    foreach pair [list $highs $lows] value {1 0} kind {high low} {
        lassign $pair level where
        lappend readings [list [level_margin $level $value $low $high] \
            [string map {", " / " fF" fF} $where]/$kind]
    }
    return [least_margin $readings]
}

# Slots of the settling check, each {vphi vector read}. The inputs walk
# every change of vector that moves Y, from every input low, twice: first
# with VPHI held high, then with each change made while VPHI is low and
# read after VPHI rises again. Only slots with VPHI high are read.
proc sizing::settle_slots {inputs function} {
    set start [dict create]
    foreach pin $inputs {
        dict set start $pin 0
    }
    set vectors [sine::walk $inputs $function $start]
    set slots {}
    foreach vector $vectors {
        lappend slots [list 1 $vector 1]
    }
    set previous [lindex $vectors end]
    foreach vector $vectors {
        lappend slots [list 0 $previous 0] [list 0 $vector 0] [list 1 $vector 1]
        set previous $vector
    }
    return $slots
}

# PWL points of a level that takes, in each slot, the value that pick gives
# from that slot, moving along settle_edge at the slot's start
proc sizing::slot_wave {slots pick low high} {
    variable settle_slot
    variable settle_edge
    set previous [{*}$pick [lindex $slots 0]]
    set points [list 0 [expr {$previous ? $high : $low}]]
    set index 0
    foreach slot $slots {
        set value [{*}$pick $slot]
        if {$value != $previous} {
            set at [expr {$index * $settle_slot}]
            lappend points [deck::number $at] [expr {$previous ? $high : $low}] \
                [deck::number [expr {$at + $settle_edge}]] [expr {$value ? $high : $low}]
        }
        set previous $value
        incr index
    }
    return "pwl([join $points { }])"
}

# Settling at one corner, as the logic check sees the cell: the slots of
# settle_slots, the inputs at the target levels, and every driven node read
# settle_time into each slot with VPHI high
proc sizing::settle_deck {cell ports inputs output slots corner netlist low high} {
    variable settle_slot
    variable settle_time
    variable settle_load
    variable driven_nodes
    set vdd $::deck::vdd
    set text [deck::header "$cell sizing, settling at [dict get $corner name]" $corner $netlist]
    append text "vvphi vphi 0 [slot_wave $slots sizing::slot_vphi 0 $vdd]\n"
    append text "vvphib vphib 0 [slot_wave $slots sizing::slot_vphi $vdd 0]\n"
    append text "vvpwr vpwr 0 $vdd\n"
    set nets [dict create VPHI vphi VPHIB vphib VPWR vpwr VGND 0 $output y]
    foreach pin $inputs {
        set net in_[string tolower $pin]
        append text "v$net $net 0 [slot_wave $slots [list sizing::slot_pin $pin] $low $high]\n"
        dict set nets $pin $net
    }
    append text [deck::instance xdut $cell $ports $nets]\n
    append text "cload y 0 [deck::number $settle_load]\n"
    append text $::deck::options\n

    append text ".control\n"
    set stop [expr {[llength $slots] * $settle_slot}]
    append text [deck::tran $stop [expr {$settle_slot / 200.0}] 2000]\n
    set probes {}
    set index 0
    foreach slot $slots {
        if {[lindex $slot 2]} {
            set at [deck::number [expr {$index * $settle_slot + $settle_time}]]
            foreach {node function} [dict get $driven_nodes $cell] {
                set net [expr {$node eq $output ? "y" : "xdut.[string tolower $node]"}]
                set probe s${index}_$node
                append text "meas tran $probe find v($net) at=$at\necho \"result p0 $probe \$&$probe\"\n"
                lappend probes $probe
            }
        }
        incr index
    }
    append text ".endc\n.end\n"
    return [list $text $probes]
}

proc sizing::slot_vphi {slot} {
    return [lindex $slot 0]
}

proc sizing::slot_pin {pin slot} {
    return [dict get [lindex $slot 1] $pin]
}

# Settling margins of one variant, as {margin corner slot node} readings.
# values: corner -> probe -> level.
proc sizing::settle_readings {cell slots values low high} {
    variable driven_nodes
    set readings {}
    dict for {corner levels} $values {
        set index 0
        foreach slot $slots {
            lassign $slot vphi vector read
            if {$read} {
                foreach {node function} [dict get $driven_nodes $cell] {
                    if {![dict exists $levels s${index}_$node]} {
                        error "sizing: no settled level of $node in slot $index at $corner"
                    }
                    set value [deck::evaluate $function $vector]
                    lappend readings [list [level_margin [dict get $levels s${index}_$node] $value $low $high] \
                        $corner $index:[deck::vector_name $vector] $node]
                }
            }
            incr index
        }
    }
    return $readings
}

# Settling check of one variant at every corner, as {margin where runs}
proc sizing::settle_margin {study name} {
    dict with study {}
    set slots [settle_slots $inputs [dict get $spec function]]
    set jobs {}
    foreach corner $corners {
        lassign [settle_deck $cell $ports $inputs $output $slots [deck::corner $corner] \
            [dict get $netlists $name] $low $high] text probes
        lappend jobs [list step/$name/$corner [file join $out step $name $corner] $text $probes]
    }
    set results [run $jobs $workers]
    set values [dict create]
    foreach corner $corners {
        dict set values $corner [dict get $results step/$name/$corner p0]
    }
    lassign [least_margin [settle_readings $cell $slots $values $low $high]] margin corner slot node
    return [list $margin $corner/$slot/$node [llength $jobs]]
}

# Context of the full-sine and chain benches for one variant at one
# corner, its inputs driven at the targets
proc sizing::bench_context {study name corner bench} {
    dict with study {}
    set netlist [dict get $netlists $name]
    set context [swing_context $cell $spec $netlist [drivers $study $name] [deck::corner $corner]]
    set levels [dict create]
    foreach pin [concat $inputs [list $output]] {
        dict set levels $pin [list $low $high]
    }
    set dir [file join $out $bench $name $corner]
    file mkdir $dir
    return [dict merge $context [dict create levels $levels dir $dir low $low high $high \
        max_capacitance [dict get $spec max_capacitance]]]
}

# Least full-sine margin with the cell's present max_capacitance at the
# drive corner, over every VPHI slew of the Liberty grid, as {margin where
# runs}. A falling Y must reach the low and a rising Y the high as P1 and
# N1 close.
proc sizing::drive_margin {study name} {
    variable drive_corner
    set context [bench_context $study $name $drive_corner full_sine]
    set load [dict get $context max_capacitance]
    set slews $::characterise::slews
    set levels [full_sine::levels $context $slews [list $load] 0]
    set low [dict get $context low]
    set high [dict get $context high]
    set readings {}
    foreach slew $slews {
        lassign [dict get $levels $slew $load] fall rise fall_label rise_label
        set at $drive_corner/[deck::number [expr {$slew * 1e9}]]ns
        lappend readings [list [level_margin $fall 0 $low $high] "$at/$fall_label/fall"]
        lappend readings [list [level_margin $rise 1 $low $high] "$at/$rise_label/rise"]
    }
    return [concat [least_margin $readings] [llength $slews]]
}

# Least depth of a chain of the variant beyond the library's depth rule at
# the drive corner, in stages, as {margin where runs}. Only the inverter
# forms such chains.
proc sizing::depth_margin {study name rules} {
    variable drive_corner
    set context [bench_context $study $name $drive_corner chain]
    set readings {}
    dict for {figure edges} [chain::depths $context] {
        if {![dict exists $rules $figure]} {
            error "sizing: the library states no depth rule $figure"
        }
        dict for {edge result} $edges {
            lappend readings [list [expr {[lindex $result 0] - [dict get $rules $figure]}] \
                "$drive_corner/$figure/$edge"]
        }
    }
    return [concat [least_margin $readings] [expr {[llength $::chain::frequencies] * 2}]]
}

# Depth rules of the library's chain rows, as figure -> least depth
proc sizing::depth_rules {settings} {
    set rules [dict create]
    foreach row [dict get $settings spec] {
        if {[dict exists $row figure] && [regexp {^chain\.(depth_\w+)$} [dict get $row figure] -> figure]} {
            if {![dict exists $row min] || ![string is integer -strict [dict get $row min]]} {
                error "sizing: chain row [dict get $row figure] has no whole least depth"
            }
            dict set rules $figure [dict get $row min]
        }
    }
    if {[dict size $rules] == 0} {
        error "sizing: signoff/library.toml states no depth rule"
    }
    return $rules
}

# Fate of a variant from its least static margin, its swing margin and the
# {check margin} pairs of the later checks. The first short one of these in
# that order fails it, and it passes only when every one ran and held. An
# empty margin is a check that was not run.
proc sizing::verdict {dc swing {later {}}} {
    if {![string is double -strict $dc]} {
        error "sizing: garbled static margin '$dc'"
    }
    if {$dc < 0} {
        return fails_dc
    }
    set checks [concat [list [list swing $swing]] $later]
    set unchecked 0
    foreach pair $checks {
        lassign $pair check margin
        if {$margin eq ""} {
            set unchecked 1
        } elseif {![string is double -strict $margin]} {
            error "sizing: garbled $check margin '$margin'"
        }
    }
    foreach pair $checks {
        lassign $pair check margin
        if {$margin ne "" && $margin < 0} {
            return fails_$check
        }
    }
    return [expr {$unchecked ? "unchecked" : "passes"}]
}

# Passing variant of least mean energy from {name energy dc swing ?later?}
# rows, or empty if none passes
proc sizing::pick {rows} {
    set best ""
    foreach row $rows {
        lassign $row name energy dc swing later
        if {[verdict $dc $swing $later] ne "passes"} {
            continue
        }
        if {![string is double -strict $energy]} {
            error "sizing: garbled energy '$energy' of $name"
        }
        if {$best eq "" || $energy < [lindex $best 1]} {
            set best $row
        }
    }
    return $best
}

# Measures of every run, as name -> p0 -> measure -> value. outcome is the
# run queue's, names gives the measures each run must have. Stops with
# every failed run listed.
proc sizing::collect {outcome names} {
    set results [dict create]
    set failures {}
    dict for {run measures} $names {
        if {![dict exists $outcome $run]} {
            lappend failures "$run: no result"
            continue
        }
        lassign [dict get $outcome $run] status log
        if {$status ne "ok"} {
            lappend failures "$run: $status (see $log)"
            continue
        }
        if {[catch {measure::read $log p0 $measures} values]} {
            lappend failures "$run: $values"
            continue
        }
        dict set results $run $values
    }
    set count [llength $failures]
    if {$count > 20} {
        set failures [concat [lrange $failures 0 19] [list "and [expr {$count - 20}] more"]]
    }
    if {$count > 0} {
        error "sizing: $count of [dict size $names] runs failed\n[join $failures \n]"
    }
    return $results
}

# Writes and runs jobs {run dir text measures}
proc sizing::run {jobs workers} {
    set queue {}
    set names [dict create]
    foreach job $jobs {
        lassign $job run dir text measures
        file delete -force $dir
        runqueue::prepare $dir
        set chan [open [file join $dir deck.sp] w]
        puts -nonewline $chan $text
        close $chan
        lappend queue [list $run $dir deck.sp]
        dict set names $run $measures
    }
    return [collect [runqueue::run $queue $workers] $names]
}

proc sizing::write_file {path text} {
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
}

proc sizing::seconds {start} {
    return [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]
}

proc sizing::cell_or_dash {value {format %s}} {
    if {$value eq ""} {
        return -
    }
    return [format $format $value]
}

# Table of every variant, rows as dicts: those with an energy by rising
# energy, the rest by falling static margin
proc sizing::table {rows} {
    set measured {}
    set rest {}
    foreach row $rows {
        if {[dict get $row energy] eq ""} {
            lappend rest [list [dict get $row dc] $row]
        } else {
            lappend measured [list [dict get $row energy] $row]
        }
    }
    set width 9
    foreach row $rows {
        set width [expr {max($width, [string length [dict get $row name]])}]
    }
    set layout "%-*s %8s %-24s %9s %8s %-32s %9s %-20s %8s %-28s %8s %-40s %5s %-32s %s"
    set lines [list [format $layout $width "# variant" dc_v dc_at energy_fj swing_v swing_at \
        settled_v settled_at step_v step_at drive_v drive_at depth depth_at verdict]]
    foreach pair [concat [lsort -real -index 0 $measured] [lsort -real -decreasing -index 0 $rest]] {
        set row [lindex $pair 1]
        lappend lines [format $layout $width [dict get $row name] \
            [format %.4f [dict get $row dc]] [dict get $row dc_at] \
            [cell_or_dash [dict get $row energy] %.3f] \
            [cell_or_dash [dict get $row swing] %.4f] [cell_or_dash [dict get $row swing_at]] \
            [cell_or_dash [dict get $row settled] %.4f] [cell_or_dash [dict get $row settled_at]] \
            [cell_or_dash [dict get $row step] %.4f] [cell_or_dash [dict get $row step_at]] \
            [cell_or_dash [dict get $row drive] %.4f] [cell_or_dash [dict get $row drive_at]] \
            [cell_or_dash [dict get $row depth]] [cell_or_dash [dict get $row depth_at]] \
            [dict get $row verdict]]
    }
    return [join $lines \n]
}

# Static check of every variant at every corner. Returns a row for each.
proc sizing::static_phase {study} {
    variable dc_batch
    dict with study {}
    set names [dict keys $netlists]
    set batches {}
    for {set first 0} {$first < [llength $names]} {incr first $dc_batch} {
        set batch {}
        set text ""
        for {set index $first} {$index < min($first + $dc_batch, [llength $names])} {incr index} {
            lappend batch $index
            append text [renamed $cell [dict get $schematics [lindex $names $index]] ${cell}_v$index]\n
        }
        set path [file join $out dc batch$first.spice]
        file mkdir [file dirname $path]
        write_file $path $text
        lappend batches $first $batch $path
    }
    set jobs {}
    foreach corner $corners {
        foreach {first batch path} $batches {
            lassign [dc_deck $cell $ports $inputs $output $batch [deck::corner $corner] $path $low $high] \
                text probes
            lappend jobs [list dc/$corner/batch$first [file join $out dc $corner batch$first] $text $probes]
        }
    }
    set results [run $jobs $workers]

    set levels [dict create]
    dict for {run values} $results {
        set corner [lindex [split $run /] 1]
        dict for {probe level} [dict get $values p0] {
            if {![regexp {^v(\d+)_(.*)$} $probe -> index key]} {
                error "sizing: stray measure $probe in $run"
            }
            dict set levels $index $corner $key $level
        }
    }
    set rows [dict create]
    set index 0
    foreach name $names {
        set values [dict create]
        foreach corner $corners {
            if {![dict exists $levels $index $corner]} {
                error "sizing: no static levels of $name at $corner"
            }
            dict set values $corner [dict get $levels $index $corner]
        }
        lassign [least_margin [dc_readings $cell $inputs $values $low $high]] margin corner vector node
        dict set rows $name [dict create name $name dc $margin dc_at $corner/$vector/$node \
            energy "" swing "" swing_at "" settled "" settled_at "" step "" step_at "" \
            drive "" drive_at "" depth "" depth_at "" verdict [verdict $margin ""]]
        incr index
    }
    return [list $rows [llength $jobs]]
}

# Energy and settled margin of each named variant
proc sizing::energy_phase {study rows names} {
    dict with study {}
    set jobs {}
    foreach name $names {
        set netlist [dict get $netlists $name]
        foreach corner $corners {
            lassign [energy_deck $cell $name $netlist [drivers $study $name] [deck::corner $corner]] \
                text measures
            lappend jobs [list energy/$name/$corner [file join $out energy $name $corner] $text $measures]
        }
    }
    set results [run $jobs $workers]

    foreach name $names {
        set values [dict create]
        foreach corner $corners {
            dict set values $corner [dict get $results energy/$name/$corner p0]
        }
        lassign [energy_summary $cell $values $low $high] energy readings
        lassign [least_margin $readings] settled corner bit
        dict set rows $name energy $energy
        dict set rows $name settled $settled
        dict set rows $name settled_at $corner/$bit
    }
    return [list $rows [llength $jobs]]
}

# Later checks and then the swing of the static passers in order of rising
# energy, up to the first that passes them all. Checking none past it gives
# the same choice as checking all. The swing goes last because it takes the
# most runs.
proc sizing::check_phase {study rows} {
    dict with study {}
    set order {}
    dict for {name row} $rows {
        if {[dict get $row energy] ne ""} {
            lappend order [list $name [dict get $row energy]]
        }
    }
    set count 0
    set checked {}
    foreach pair [lsort -real -index 1 $order] {
        set name [lindex $pair 0]
        set row [dict get $rows $name]
        set later {}
        set short 0
        foreach check [later_checks $cell] {
            lassign [later_margin $study $name $check] margin at runs
            incr count $runs
            dict set row $check $margin
            dict set row ${check}_at $at
            lappend later [list $check $margin]
            if {$margin < 0} {
                set short 1
                break
            }
        }
        set swing ""
        set where ""
        if {!$short} {
            lassign [swing_jobs $cell $spec [dict get $netlists $name] [drivers $study $name] $corners \
                swing/$name [file join $out swing $name]] jobs runs loads held
            set results [run $jobs $workers]
            incr count [llength $jobs]
            lassign [swing_margin $results $runs $loads $held $low $high] swing where
            dict set row swing $swing
            dict set row swing_at $where
        }
        dict set row verdict [verdict [dict get $row dc] $swing $later]
        dict set rows $name $row
        lappend checked [list $name [dict get $row energy] [dict get $row dc] $swing $later]
        puts [format "sizing: %s, %.3f fJ, %s, margins %s swing %s" $name [dict get $row energy] \
            [dict get $row verdict] [join $later] [cell_or_dash $swing %.4f]]
        if {[dict get $row verdict] eq "passes"} {
            break
        }
    }
    return [list $rows $checked $count]
}

# Checks besides the swing, in the order they run: settling within the
# logic check's step at every corner, and the present max_capacitance at
# the drive corner. The inverter also holds the depth rule.
proc sizing::later_checks {cell} {
    set checks {step drive}
    if {$cell eq "zi_mq_inv_1"} {
        lappend checks depth
    }
    return $checks
}

proc sizing::later_margin {study name check} {
    switch -- $check {
        step {return [settle_margin $study $name]}
        drive {return [drive_margin $study $name]}
        depth {return [depth_margin $study $name [dict get $study depth_rules]]}
    }
    error "sizing: unknown check $check"
}

# The zi_mq_inv_1 drivers of a variant: the variant itself for the inverter,
# the committed schematic for every other cell
proc sizing::drivers {study name} {
    if {[dict get $study cell] eq "zi_mq_inv_1"} {
        return [dict get $study netlists $name]
    }
    return [dict get $study driver]
}

proc sizing::main {arguments} {
    variable corner_file
    set root $::sine::root
    set cell ""
    set workers 3
    set out ""
    set low ""
    set high ""
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments argument]
        if {[llength $arguments] == 0} {
            error "sizing: $argument needs a value"
        }
        switch -- $argument {
            -cell {set arguments [lassign $arguments cell]}
            -workers {set arguments [lassign $arguments workers]}
            -out {set arguments [lassign $arguments out]}
            -low {set arguments [lassign $arguments low]}
            -high {set arguments [lassign $arguments high]}
            default {error "sizing: unknown argument $argument"}
        }
    }
    if {$cell eq ""} {
        error "sizing: no cell; give -cell NAME"
    }
    if {![string is integer -strict $workers] || $workers < 1} {
        error "sizing: -workers $workers is not a count"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "sizing: PDK_ROOT is not set"
    }
    # the full-sine and chain benches run on the queue's own worker count
    set ::runqueue::workers $workers
    if {$out eq ""} {
        set out [file join $root build studies sizing $cell]
    }
    # ngspice runs in each run folder, so the netlists are included by absolute path
    set out [file normalize $out]
    set started [clock milliseconds]

    # targets, corners and the cell
    set spec [characterise::read_spec [file join $root cells $cell $cell.char]]
    set settings [config::read_toml [file join $root signoff library.toml]]
    set output [dict get $spec output]
    if {![dict exists $settings levels $cell $output]} {
        error "sizing: signoff/library.toml gives no levels for $cell $output"
    }
    lassign [dict get $settings levels $cell $output] stated_low stated_high
    if {$low eq ""} {
        set low $stated_low
    }
    if {$high eq ""} {
        set high $stated_high
    }
    if {![string is double -strict $low] || ![string is double -strict $high] || $low >= $high} {
        error "sizing: targets $low and $high are not a low below a high"
    }
    set corners [corners [file join $root {*}$corner_file]]
    set schematic_file [file join $root cells $cell $cell.cdl]
    set chan [open $schematic_file r]
    set schematic [read $chan]
    close $chan

    # a netlist for each variant
    file mkdir [file join $out netlists]
    set schematics [dict create]
    set netlists [dict create]
    foreach variant [variants $cell] {
        set name [variant_name $cell $variant]
        set text [netlist $cell $schematic $variant]
        set path [file join $out netlists $name.spice]
        write_file $path $text\n
        dict set schematics $name $text
        dict set netlists $name $path
    }
    # the committed inverter as the drivers of every other cell, with the
    # same junction estimate as the variants
    set chan [open [file join $root cells zi_mq_inv_1 zi_mq_inv_1.cdl] r]
    set driver_text [read $chan]
    close $chan
    set driver [file join $out netlists zi_mq_inv_1_driver.spice]
    write_file $driver [diffusion $driver_text]\n

    set study [dict create driver $driver cell $cell spec $spec inputs [dict get $spec inputs] output $output \
        ports [deck::ports $schematic_file $cell] corners $corners low $low high $high \
        schematics $schematics netlists $netlists out $out workers $workers \
        depth_rules [depth_rules $settings]]
    puts "sizing: $cell, targets $low / $high V, [llength $corners] corners, [dict size $netlists] variants"

    set phase [clock milliseconds]
    lassign [static_phase $study] rows count
    set passers [dict keys [dict filter $rows script {name row} {expr {[dict get $row dc] >= 0}}]]
    puts "sizing: static check, $count runs, [llength $passers] of [dict size $rows] variants pass, [seconds $phase] s"

    set phase [clock milliseconds]
    lassign [energy_phase $study $rows $passers] rows count
    puts "sizing: energy, $count runs, [seconds $phase] s"

    set phase [clock milliseconds]
    lassign [check_phase $study $rows] rows checked count
    puts "sizing: swing and later checks, [llength $checked] variants, $count runs, [seconds $phase] s"

    set table [table [dict values $rows]]
    write_file [file join $out sizing.txt] $table\n
    puts $table
    puts "sizing: [seconds $started] s in all"
    set best [pick $checked]
    if {$best eq ""} {
        error "no variant of $cell holds the targets $low / $high V at every corner"
    }
    puts [format "sizing: least energy that holds the targets: %s, %.3f fJ over the corners" {*}[lrange $best 0 1]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    sine::main sizing {sizing::main $argv}
}
