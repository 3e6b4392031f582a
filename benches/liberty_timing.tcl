#!/usr/bin/env tclsh
# Liberty setup and VPHI slews of one MQSERL cell against fresh runs: tclsh benches/liberty_timing.tcl -cell NAME ?-corner NAME? ?-workers N?

source [file join [file dirname [info script]] sine.tcl]

namespace eval liberty_timing {
    # setup tables are read at the 200 MHz point on both axes
    variable setup_slew 1.48e-9
    # VPHI slews whose output transitions run again
    variable slews {1.48e-9 14.8e-9}
    # the rerun closes the cell and moves its inputs this much earlier
    variable earlier 2.5e-9
    # A difference is taken over the larger of the reference and 40 ps, so
    # that the rows' 5 percent is 2 ps for a reference under 40 ps.
    variable floor 40e-12
}

# The cell as the characteriser's decks take it, on the bench's header
proc liberty_timing::cell {context} {
    set name [dict get $context cell]
    return [dict create name $name inputs [dict get $context inputs] \
        output [dict get $context output] function [dict get $context function] \
        levels [dict get $context levels] corner [dict get $context corner] \
        netlist [dict get $context netlist] ports [deck::ports [dict get $context netlist] $name] \
        waveform [dict get $context waveform] header [dict get $context header]]
}

# Setup of each input against VPHI falling at one slew on both axes, in
# seconds, as {pin edge} -> value. The delays that specify::figures also
# reads are taken at 1 fF, the first load of every table.
proc liberty_timing::table_setups {file name inputs slew} {
    set ns [deck::number [expr {$slew * 1e9}]]
    set figures [specify::figures $file $name $ns 0.001 $ns]
    set setups [dict create]
    foreach pin $inputs {
        foreach edge {rise fall} {
            set key [list setup VPHI $pin $edge]
            if {![dict exists $figures $key]} {
                error "liberty_timing: no setup of $pin $edge for $name in $file"
            }
            dict set setups [list $pin $edge] [expr {[dict get $figures $key] * 1e-9}]
        }
    }
    return $setups
}

# Output transitions of the VPHI arc at each slew and load, in seconds, as
# {edge slew load} -> value
proc liberty_timing::table_slews {file name output slews loads} {
    lassign [specify::cell $file $name] library body
    set found {}
    foreach pin [specify::groups $body pin] {
        if {[lindex $pin 2 0] ne $output} {
            continue
        }
        foreach timing [specify::groups [lindex $pin 3] timing] {
            set items [lindex $timing 3]
            if {[specify::attribute $items related_pin] eq "VPHI"} {
                set found $items
            }
        }
    }
    if {$found eq ""} {
        error "liberty_timing: no VPHI arc on $output of $name in $file"
    }
    set transitions [dict create]
    foreach {group edge} {rise_transition rise fall_transition fall} {
        set table [lindex [specify::groups $found $group] 0]
        if {$table eq ""} {
            error "liberty_timing: no $group on the VPHI arc of $name in $file"
        }
        foreach slew $slews {
            foreach load $loads {
                dict set transitions [list $edge $slew $load] [expr {1e-9 *
                    [specify::entry $library $table [deck::number [expr {$slew * 1e9}]] \
                    [deck::number [expr {$load * 1e12}]]]}]
            }
        }
    }
    return $transitions
}

# Difference of a table entry from its reference as a share of the larger
# of the reference and the floor. With sense over only a table below the
# reference counts, and a table above it gives a negative share.
proc liberty_timing::miss {table reference sense} {
    variable floor
    set difference [expr {$sense eq "over" ? $reference - $table : abs($table - $reference)}]
    return [expr {$difference / max(abs($reference), $floor)}]
}

# Setup searches at one point, as job -> {pin edge load text}
proc liberty_timing::setup_jobs {cell loads} {
    variable setup_slew
    set jobs [dict create]
    foreach sensitised [mqserl::sensitising $cell] {
        lassign $sensitised pin side
        foreach value {1 0} {
            foreach load $loads tag {light heavy} {
                set deck [mqserl::constraint_deck $cell setup $pin $side $value \
                    [list $setup_slew] [list $setup_slew] $load]
                set job setup_${pin}_[mqserl::direction $value]
                if {[dict size $side] > 0} {
                    append job _[deck::vector_name $side]
                }
                dict set jobs ${job}_$tag [list $pin [mqserl::direction $value] $load [dict get $deck text]]
            }
        }
    }
    return $jobs
}

# Worst setup of each entry over the side states: {pin edge load} -> value
proc liberty_timing::worst_setups {jobs results} {
    set worst [dict create]
    dict for {job meaning} $jobs {
        lassign $meaning pin edge load
        if {![dict exists $results $job p0 setup]} {
            error "liberty_timing: no setup from $job"
        }
        set value [dict get $results $job p0 setup]
        set key [list $pin $edge $load]
        if {![dict exists $worst $key] || $value > [dict get $worst $key]} {
            dict set worst $key $value
        }
    }
    return $worst
}

# Shares of the setups: the table must cover the setup at each load, and
# lie near the worse of the two
proc liberty_timing::setup_figures {table worst loads} {
    lassign $loads light heavy
    set figures [dict create light {} heavy {} fit {}]
    dict for {key value} $table {
        lassign $key pin edge
        foreach load $loads {
            if {![dict exists $worst [list $pin $edge $load]]} {
                error "liberty_timing: no setup of $pin $edge at [deck::number [expr {$load * 1e15}]] fF"
            }
        }
        set at_light [dict get $worst [list $pin $edge $light]]
        set at_heavy [dict get $worst [list $pin $edge $heavy]]
        set label "$pin $edge"
        dict lappend figures light [list [miss $value $at_light over] $label]
        dict lappend figures heavy [list [miss $value $at_heavy over] $label]
        dict lappend figures fit [list [miss $value [expr {max($at_light, $at_heavy)}] both] $label]
        puts [format "liberty_timing: setup of %s %s, %.4f ns in Liberty, %.4f ns at %s fF, %.4f ns at %s fF" \
            $pin $edge [expr {$value * 1e9}] [expr {$at_light * 1e9}] [deck::number [expr {$light * 1e15}]] \
            [expr {$at_heavy * 1e9}] [deck::number [expr {$heavy * 1e15}]]]
    }
    return $figures
}

# VPHI arcs with the cell closed earlier, so that the output starts from a
# held level that has settled for longer
proc liberty_timing::early_deck {cell loads} {
    variable slews
    variable earlier
    set close $mqserl::close_at
    set move $mqserl::move_at
    set mqserl::close_at [expr {$close - $earlier}]
    set mqserl::move_at [expr {$move - $earlier}]
    set failed [catch {mqserl::vphi_deck $cell $slews $loads} deck]
    set mqserl::close_at $close
    set mqserl::move_at $move
    if {$failed} {
        error $deck
    }
    return $deck
}

# Slowest transition of each edge at each point against the table
proc liberty_timing::slew_figures {deck values table loads} {
    variable slews
    set misses {}
    set number 0
    foreach point [mqserl::grid_points $slews $loads] {
        lassign $point slew load
        foreach edge {rise fall} flag {1 0} {
            set candidates {}
            foreach {tag meaning} [dict get $deck tags] {
                if {[dict get $meaning value] == $flag} {
                    lappend candidates [list [dict get $values p$number slew_$tag] \
                        "[characterise::when [dict get $meaning old]] to [characterise::when [dict get $meaning new]]"]
                }
            }
            lassign [sine::greatest $candidates] simulated from
            set entry [dict get $table [list $edge $slew $load]]
            set label "$edge at [deck::number [expr {$slew * 1e9}]] ns and [deck::number [expr {$load * 1e15}]] fF"
            lappend misses [list [miss $entry $simulated both] $label]
            puts [format "liberty_timing: VPHI to Y %s, %.4f ns in Liberty, %.4f ns closed %.1f ns earlier (%s)" \
                $label [expr {$entry * 1e9}] [expr {$simulated * 1e9}] [expr {$::liberty_timing::earlier * 1e9}] $from]
        }
        incr number
    }
    return $misses
}

proc liberty_timing::report {setups slews} {
    foreach {kind name} {light setup_light heavy setup_heavy fit setup_fit} {
        lassign [sine::greatest [dict get $setups $kind]] value label
        puts "liberty_timing: $name greatest at $label"
        sine::figure $name $value
    }
    lassign [sine::greatest $slews] value label
    puts "liberty_timing: slew_early greatest at $label"
    sine::figure slew_early $value
}

proc liberty_timing::main {arguments} {
    variable setup_slew
    variable slews
    set context [sine::cell_context liberty_timing $arguments]
    set cell [cell $context]
    set loads [list 1e-15 [dict get $context max_capacitance]]
    set file [file join $::sine::root lib zirad__[dict get $context corner name].lib]

    # a Liberty without the tables fails before the runs
    set setup_table [table_setups $file [dict get $context cell] [dict get $context inputs] $setup_slew]
    set slew_table [table_slews $file [dict get $context cell] [dict get $context output] $slews $loads]

    set jobs [setup_jobs $cell $loads]
    set queue {}
    set points [dict create]
    dict for {job meaning} $jobs {
        lappend queue [list $job [lindex $meaning 3]]
        dict set points $job p0
    }
    set setups [sine::run $context $queue $points setup]

    set deck [early_deck $cell $loads]
    set early [sine::run $context [list [list early [dict get $deck text]]] \
        [dict create early [dict get $deck points]] [dict get $deck names]]

    report [setup_figures $setup_table [worst_setups $jobs $setups] $loads] \
        [slew_figures $deck [dict get $early early] $slew_table $loads]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    sine::main liberty_timing {liberty_timing::main $argv}
}
