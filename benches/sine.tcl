# Shared parts of the sine power-clock benches

set sine_root [file normalize [file join [file dirname [info script]] ..]]
foreach part {queue measure config edges decks mqserl} {
    source [file join $sine_root char $part.tcl]
}
source [file join $sine_root char characterise.tcl]

namespace eval sine {
    variable root $::sine_root
    variable kit_inverter sky130_fd_sc_hd__inv_1
    # the MQSERL cell that drives the inputs of a cell under test
    variable driver zi_mq_inv_1
    # kit cell of the same function, measured beside ours by the same deck
    variable kit_cells {
        zi_mq_inv_1 sky130_fd_sc_hd__inv_1
        zi_mq_nand2_1 sky130_fd_sc_hd__nand2_1
        zi_mq_xor2_1 sky130_fd_sc_hd__xor2_1
    }
    variable kit_supplies {VGND VNB VPB VPWR}
    # input strings of Performance Analysis of Modified QSERL Circuit,
    # Sections 3.3 (NAND) and 3.4 (XOR), one repeat each
    variable paper_strings {
        zi_mq_nand2_1 {A 100 B 110}
        zi_mq_xor2_1 {A 110 B 100}
    }
}

# Where a bench runs and what it simulates. Under signoff, SIGNOFF_HEADER,
# SIGNOFF_NETLIST and SIGNOFF_DIR give the corner's models, the extracted
# cells and the run folder. Run from make, the corner is an argument and the
# netlists come from build/extracted.
proc sine::context {bench arguments} {
    variable root
    set corner ""
    set out ""
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments argument]
        switch -- $argument {
            -corner {set arguments [lassign $arguments corner]}
            -out {set arguments [lassign $arguments out]}
            default {error "$bench: unknown argument $argument"}
        }
    }

    set extracted [file join $root build extracted]
    if {[info exists ::env(SIGNOFF_HEADER)] && $corner eq ""} {
        foreach name {SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_PROCESS SIGNOFF_TEMP SIGNOFF_VDD SIGNOFF_CORNER} {
            if {![info exists ::env($name)] || $::env($name) eq ""} {
                error "$bench: $name is not set"
            }
        }
        if {![file isfile $::env(SIGNOFF_HEADER)] || ![file isfile $::env(SIGNOFF_NETLIST)]} {
            error "$bench: the header or netlist that signoff names is missing"
        }
        set corner [dict create name $::env(SIGNOFF_CORNER) process $::env(SIGNOFF_PROCESS) \
            temperature $::env(SIGNOFF_TEMP) vdd $::env(SIGNOFF_VDD)]
        set netlist $::env(SIGNOFF_NETLIST)
        set header ".include \"$::env(SIGNOFF_HEADER)\"\n.include \"$netlist\"\n"
        set dir $::env(SIGNOFF_DIR)
    } else {
        if {$corner eq ""} {
            error "$bench: no corner; give -corner NAME outside signoff"
        }
        if {![info exists ::env(PDK_ROOT)]} {
            error "$bench: PDK_ROOT is not set"
        }
        set corner [deck::corner $corner]
        set netlist [file join $extracted zi_mq_inv_1.spice]
        if {![file isfile $netlist]} {
            error "$bench: no netlist $netlist; run make extract"
        }
        set header [deck::header $bench $corner $netlist]
        regsub {^\*[^\n]*\n} $header "" header
        if {$out eq ""} {
            set out [file join $root build benches $bench [dict get $corner name]]
        }
        set dir $out
    }
    if {[dict get $corner vdd] != $::deck::vdd} {
        error "$bench: corner [dict get $corner name] is not at the $::deck::vdd V that the decks drive"
    }
    file mkdir $dir

    set settings [config::read_toml [file join $root signoff library.toml]]
    if {![dict exists $settings levels zi_mq_inv_1 Y]} {
        error "$bench: signoff/library.toml gives no levels for zi_mq_inv_1"
    }
    lassign [dict get $settings levels zi_mq_inv_1 Y] low high
    set spec [characterise::read_spec [file join $root cells zi_mq_inv_1 zi_mq_inv_1.char]]
    return [dict create corner $corner header $header dir $dir extracted $extracted netlist $netlist \
        low $low high $high max_capacitance [dict get $spec max_capacitance] \
        waveform [dict get $settings waveform]]
}

# Context of a bench on the cell that -cell names, from its .char file and
# its levels in signoff/library.toml. Under signoff SIGNOFF_NETLIST holds
# only the cell under test, so the MQSERL drivers are read from
# build/extracted unless the cell is the driver itself.
proc sine::cell_context {bench arguments} {
    variable root
    set name ""
    set rest {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments argument]
        switch -- $argument {
            -cell - -workers - -corner - -out {
                if {[llength $arguments] == 0} {
                    error "$bench: $argument needs a value"
                }
                set arguments [lassign $arguments value]
                switch -- $argument {
                    -cell {set name $value}
                    -workers {
                        if {![string is integer -strict $value] || $value < 1} {
                            error "$bench: -workers $value is not a count"
                        }
                        set ::runqueue::workers $value
                    }
                    default {lappend rest $argument $value}
                }
            }
            default {error "$bench: unknown argument $argument"}
        }
    }
    if {$name eq ""} {
        error "$bench: no cell; give -cell NAME"
    }
    if {![regexp {^\w+$} $name]} {
        error "$bench: garbled cell name $name"
    }
    if {"-out" ni $rest && "-corner" in $rest} {
        set corner [lindex $rest [expr {[lsearch -exact $rest -corner] + 1}]]
        lappend rest -out [file join $root build benches $bench $name $corner]
    }
    set context [context $bench $rest]

    set spec [characterise::read_spec [file join $root cells $name $name.char]]
    set settings [config::read_toml [file join $root signoff library.toml]]
    if {![dict exists $settings levels $name]} {
        error "$bench: signoff/library.toml gives no levels for $name"
    }
    set levels [dict get $settings levels $name]
    set output [dict get $spec output]
    foreach pin [concat [dict get $spec inputs] [list $output]] {
        if {![dict exists $levels $pin]} {
            error "$bench: signoff/library.toml gives no levels for $name pin $pin"
        }
    }
    lassign [dict get $levels $output] low high
    if {![string is double -strict [dict get $spec max_capacitance]]
            || [dict get $spec max_capacitance] <= 0} {
        error "$bench: garbled max_capacitance [dict get $spec max_capacitance] of $name"
    }

    set corner [dict get $context corner]
    if {[info exists ::env(SIGNOFF_HEADER)] && "-corner" ni $rest} {
        set netlist $::env(SIGNOFF_NETLIST)
        set header ".include \"$::env(SIGNOFF_HEADER)\"\n.include \"$netlist\"\n"
    } else {
        set netlist [file join [dict get $context extracted] $name.spice]
        if {![file isfile $netlist]} {
            error "$bench: no netlist $netlist; run make extract"
        }
        set header [deck::header $bench $corner $netlist]
        regsub {^\*[^\n]*\n} $header "" header
    }
    deck::ports $netlist $name
    lassign [driver_netlist $bench $netlist [dict get $context extracted]] driver_netlist include
    append header $include

    return [dict merge $context [dict create cell $name inputs [dict get $spec inputs] \
        output $output function [dict get $spec function] levels $levels \
        netlist $netlist driver_netlist $driver_netlist header $header \
        low $low high $high max_capacitance [dict get $spec max_capacitance]]]
}

# Netlist of the MQSERL drivers and the line that includes it: none when the
# cell's own netlist holds the driver already
proc sine::driver_netlist {bench netlist extracted} {
    variable driver
    if {![catch {deck::ports $netlist $driver}]} {
        return [list $netlist ""]
    }
    set driver_netlist [file join $extracted $driver.spice]
    if {![file isfile $driver_netlist]} {
        error "$bench: no driver netlist $driver_netlist; run make extract"
    }
    return [list $driver_netlist ".include \"$driver_netlist\"\n"]
}

# Kit cell of the same function as ours, its netlist and its output pin
proc sine::kit_cell {context} {
    variable kit_cells
    variable kit_supplies
    set cell [dict get $context cell]
    if {![dict exists $kit_cells $cell]} {
        error "sine: no kit cell is set beside $cell"
    }
    set kit [dict get $kit_cells $cell]
    set netlist [file join [dict get $context extracted] $kit.spice]
    if {![file isfile $netlist]} {
        error "sine: no netlist $netlist; run make extract"
    }
    set ports [deck::ports $netlist $kit]
    set outputs {}
    foreach port $ports {
        if {$port ni [dict get $context inputs] && $port ni $kit_supplies} {
            lappend outputs $port
        }
    }
    foreach pin [dict get $context inputs] {
        if {$pin ni $ports} {
            error "sine: $kit has no input $pin"
        }
    }
    if {[llength $outputs] != 1} {
        error "sine: $kit has outputs {$outputs}, not one"
    }
    return [dict create name $kit netlist $netlist ports $ports output [lindex $outputs 0]]
}

# Input strings of the paper for a cell, as pin -> list of bits. own
# gives strings of our own for cells that the paper has none for.
proc sine::paper_strings {cell {own {}}} {
    variable paper_strings
    set table [dict merge $paper_strings $own]
    if {![dict exists $table $cell]} {
        error "sine: the paper gives no input strings for $cell"
    }
    set strings [dict create]
    dict for {pin bits} [dict get $table $cell] {
        dict set strings $pin [split $bits ""]
    }
    return $strings
}

# Vectors of equal-length bit strings, one dict of pin values for each bit
proc sine::string_vectors {strings} {
    set length -1
    dict for {pin bits} $strings {
        if {$length >= 0 && [llength $bits] != $length} {
            error "sine: the strings of [dict keys $strings] differ in length"
        }
        set length [llength $bits]
        foreach bit $bits {
            if {$bit ni {0 1}} {
                error "sine: bit '$bit' of $pin is not 0 or 1"
            }
        }
    }
    if {$length < 1} {
        error "sine: no bits in the strings"
    }
    set vectors {}
    for {set index 0} {$index < $length} {incr index} {
        set vector [dict create]
        dict for {pin bits} $strings {
            dict set vector $pin [lindex $bits $index]
        }
        lappend vectors $vector
    }
    return $vectors
}

# A walk over the input vectors from start and back to it that takes every
# change of vector that moves the output exactly once. Each such change has
# its reverse, so the walk exists.
proc sine::walk {inputs function start} {
    set vectors [deck::vectors $inputs]
    set next [dict create]
    set count 0
    foreach old $vectors {
        set name [deck::vector_name $old]
        set vector($name) $old
        dict set next $name {}
        foreach new $vectors {
            if {[deck::evaluate $function $old] != [deck::evaluate $function $new]} {
                dict lappend next $name [deck::vector_name $new]
                incr count
            }
        }
    }
    set first [deck::vector_name $start]
    if {![dict exists $next $first]} {
        error "sine: start vector $first is not a vector of $inputs"
    }
    if {$count == 0} {
        error "sine: the output of $function never changes"
    }
    set path [circuit $first $next]
    if {[llength $path] == 0} {
        error "sine: no walk from $first takes every output change of $function"
    }
    return [lmap name $path {set vector($name)}]
}

# Closed walk from first that takes every edge of a graph once, where
# successors maps each node to the nodes that it leads to (Hierholzer's
# algorithm), or an empty list when no such walk exists
proc sine::circuit {first successors} {
    set count 0
    dict for {node nodes} $successors {
        incr count [llength $nodes]
    }
    set stack [list $first]
    set path {}
    while {[llength $stack] > 0} {
        set top [lindex $stack end]
        set nodes [dict get $successors $top]
        if {[llength $nodes] > 0} {
            dict set successors $top [lassign $nodes successor]
            lappend stack $successor
        } else {
            set stack [lrange $stack 0 end-1]
            set path [linsert $path 0 $top]
        }
    }
    if {[llength $path] != $count + 1 || [lindex $path end] ne $first} {
        return {}
    }
    return $path
}

# Complement of every pin of a vector, the data behind inverting drivers
proc sine::complement {vector} {
    set result [dict create]
    dict for {pin value} $vector {
        dict set result $pin [expr {!$value}]
    }
    return $result
}

# Values of one pin for each period, each vector held for periods periods
proc sine::pin_values {vectors pin periods} {
    set values {}
    foreach vector $vectors {
        for {set index 0} {$index < $periods} {incr index} {
            lappend values [dict get $vector $pin]
        }
    }
    return $values
}

# Full-rail data for inverting drivers of each input (net PREFIXdata_PIN),
# so each pin gets the values that vectors give it, one vector for every
# periods periods
proc sine::input_data {context vectors periods period prefix} {
    set data [lmap vector $vectors {complement $vector}]
    set text ""
    foreach pin [dict get $context inputs] {
        set net ${prefix}data_[string tolower $pin]
        append text [data_source v$net $net [pin_values $data $pin $periods] $period]\n
    }
    return $text
}

# A zi_mq_inv_1 driver for each input, from its data net to the net that
# pins gives it, on the clocks and supplies of supplies
proc sine::input_drivers {context prefix tag pins supplies} {
    variable driver
    set ports [deck::ports [dict get $context driver_netlist] $driver]
    set text ""
    foreach pin [dict get $context inputs] {
        set lower [string tolower $pin]
        set nets [dict merge $supplies [dict create A ${prefix}data_$lower Y [dict get $pins $pin]]]
        append text [deck::instance x${prefix}drive_$lower$tag $driver $ports $nets]\n
    }
    return $text
}

# The kit's inverter, extracted by signoff extract in make extract
proc sine::kit_netlist {context} {
    variable kit_inverter
    set netlist [file join [dict get $context extracted] $kit_inverter.spice]
    if {![file isfile $netlist]} {
        error "sine: no netlist $netlist; run make extract"
    }
    return $netlist
}

# VPHI from its trough at t = 0 and VPHIB its complement, at .param freq
proc sine::clocks {suffix} {
    set half [expr {$::deck::vdd / 2.0}]
    set text "vvphi$suffix vphi$suffix 0 sin($half $half 'freq' 0 0 -90)\n"
    append text "vvphib$suffix vphib$suffix 0 sin($half $half 'freq' 0 0 90)\n"
    return $text
}

# Time of a trough and of the end of an E phase (VPHI falling through
# mid-swing), in periods from the start
proc sine::trough {period index} {
    return [expr {$index * $period}]
}

proc sine::closing {period index} {
    return [expr {($index + 0.75) * $period}]
}

# Data that hold each value for whole periods and change at VPHI troughs:
# values is a list of 0 and 1, one for each period. The source swings the
# full rail with edges period/20 long, centred on the trough.
proc sine::data_source {name net values period} {
    set vdd $::deck::vdd
    set edge [expr {$period / 20.0}]
    set points [list 0 [expr {[lindex $values 0] * $vdd}]]
    set index 0
    set previous [lindex $values 0]
    foreach value $values {
        if {$value != $previous} {
            set at [expr {$index * $period}]
            lappend points [deck::number [expr {$at - $edge / 2}]] [expr {$previous * $vdd}] \
                [deck::number [expr {$at + $edge / 2}]] [expr {$value * $vdd}]
        }
        set previous $value
        incr index
    }
    return "$name $net 0 pwl([join $points { }])"
}

# An input as an MQSERL driver at the stated swing leaves it
proc sine::stated_driver {name net data suffix low high} {
    return [deck::driven_input $name $net $data vphi$suffix vphib$suffix $low $high]
}

# Writes each job {name text} into its own folder under the context's
# folder, runs them all on the run queue and reads every point and name.
# Returns a dict from job name to the measure dict of measure::read, or
# stops with every failure listed.
proc sine::run {context jobs points names} {
    set queue {}
    foreach job $jobs {
        lassign $job name text
        set dir [file join [dict get $context dir] $name]
        file delete -force $dir
        runqueue::prepare $dir
        set chan [open [file join $dir deck.sp] w]
        puts -nonewline $chan $text
        close $chan
        lappend queue [list $name $dir deck.sp]
    }
    set outcome [runqueue::run $queue]

    set failures {}
    set results [dict create]
    dict for {name run} $outcome {
        lassign $run status log
        if {$status ne "ok"} {
            lappend failures "$name: $status (see $log)"
            continue
        }
        if {[catch {measure::read $log [dict get $points $name] $names} values]} {
            lappend failures "$name: $values"
            continue
        }
        dict set results $name $values
    }
    if {[llength $failures] > 0} {
        error "sine: [llength $failures] of [llength $jobs] runs failed\n[join $failures \n]"
    }
    return $results
}

# Loads in rising order, each once, where two within rounding are one
proc sine::distinct_loads {loads} {
    set distinct {}
    foreach load [lsort -real $loads] {
        if {[llength $distinct] == 0 || abs($load - [lindex $distinct end]) > 1e-19} {
            lappend distinct $load
        }
    }
    return $distinct
}

# One figure as signoff reads it
proc sine::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Least and greatest of {value label} pairs, as the pair
proc sine::least {pairs} {
    if {[llength $pairs] == 0} {
        error "sine: no values to pick the least from"
    }
    set best [lindex $pairs 0]
    foreach pair [lrange $pairs 1 end] {
        if {[lindex $pair 0] < [lindex $best 0]} {
            set best $pair
        }
    }
    return $best
}

proc sine::greatest {pairs} {
    if {[llength $pairs] == 0} {
        error "sine: no values to pick the greatest from"
    }
    set best [lindex $pairs 0]
    foreach pair [lrange $pairs 1 end] {
        if {[lindex $pair 0] > [lindex $best 0]} {
            set best $pair
        }
    }
    return $best
}

# Runs a bench body, so that any error ends the command non-zero with its
# message, which signoff takes as a failed simulation
proc sine::main {bench body} {
    if {[catch {uplevel #0 $body} message]} {
        puts stderr "$bench: $message"
        exit 1
    }
}
