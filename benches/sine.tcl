# Shared parts of the sine power-clock benches

set sine_root [file normalize [file join [file dirname [info script]] ..]]
foreach part {queue measure config edges decks mqserl} {
    source [file join $sine_root char $part.tcl]
}
source [file join $sine_root char characterise.tcl]

namespace eval sine {
    variable root $::sine_root
    variable kit_inverter sky130_fd_sc_hd__inv_1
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
