#!/usr/bin/env tclsh
# Liberty energy of one MQSERL cell against a full-sine run: tclsh benches/liberty_energy.tcl -cell NAME ?-corner NAME? ?-workers N?

source [file join [file dirname [info script]] sine.tcl]

namespace eval liberty_energy {
    # Vector of each period for one transition pair, moving at the troughs.
    # The output takes the new vector's value in period 6 and is evaluated
    # again in 7, then takes the old vector's value in 8 and is evaluated
    # again in 9. Periods 0 to 5 settle the held levels.
    variable order {old old new new old old new new old old}
    variable periods {new 6 new_again 7 old 8 old_again 9}
}

# Transition pairs as the energy deck of the characteriser takes them: each
# {old new} pair whose output differs, a pair and its reverse as one
proc liberty_energy::pairs {cell} {
    set pairs {}
    foreach pair [mqserl::transitions $cell] {
        lassign $pair old new
        if {[list $new $old] ni $pairs} {
            lappend pairs $pair
        }
    }
    if {[llength $pairs] == 0} {
        error "liberty_energy: the output of [dict get $cell function] never changes"
    }
    return $pairs
}

# Input states of VPHI's internal power, as the characteriser names them
proc liberty_energy::states {inputs} {
    return [lmap vector [deck::vectors $inputs] {characterise::when $vector}]
}

# Internal power of a cell at one slew and load, in pJ: rise and fall of the
# output on VPHI, and VPHI in each input state as "when STATE"
proc liberty_energy::table_energies {file cell inputs output slew load} {
    lassign [specify::cell $file $cell] body found
    set states [states $inputs]

    set energies [dict create]
    foreach pin [specify::groups $found pin] {
        set name [lindex $pin 2 0]
        foreach power [specify::groups [lindex $pin 3] internal_power] {
            set power_items [lindex $power 3]
            if {$name eq $output && [specify::attribute $power_items related_pin] eq "VPHI"} {
                foreach {group edge} {rise_power rise fall_power fall} {
                    set table [lindex [specify::groups $power_items $group] 0]
                    if {$table eq ""} {
                        error "liberty_energy: no $group on $output in $file"
                    }
                    dict set energies $edge [specify::entry $body $table $slew $load]
                }
            } elseif {$name eq "VPHI"} {
                set when [specify::attribute $power_items when]
                if {$when ni $states} {
                    error "liberty_energy: VPHI power of $cell in $file has when '$when', not one of [join $states {, }]"
                }
                if {[dict exists $energies "when $when"]} {
                    error "liberty_energy: VPHI power of $cell in $file gives when $when twice"
                }
                set table [lindex [specify::groups $power_items rise_power] 0]
                if {$table eq ""} {
                    error "liberty_energy: no rise_power on VPHI when $when in $file"
                }
                dict set energies "when $when" [specify::entry $body $table $slew]
            }
        }
    }
    foreach key [concat {rise fall} [lmap state $states {list when $state}]] {
        if {![dict exists $energies $key]} {
            error "liberty_energy: no $key energy of $cell in $file"
        }
    }
    return $energies
}

# One run: a copy of the cell for each pair and load, each on its own
# sources. The inputs of a pair are shared by its copies.
proc liberty_energy::deck {context pairs slew loads} {
    variable order
    variable periods
    set period [expr {$slew / [mqserl::sine_span]}]
    set corner [dict get $context corner]
    set cell [dict get $context cell]
    set ports [deck::ports [dict get $context netlist] $cell]

    set text "$cell energy per period at [dict get $corner name]\n"
    append text [dict get $context header]
    append text ".param freq=[deck::number [expr {1.0 / $period}]]\n"
    append text [sine::clocks ""]
    append text "vvgnd vgnd 0 0\n"

    # inputs of each pair
    set number 0
    foreach pair $pairs {
        foreach pin [dict get $context inputs] {
            set net [string tolower $pin]_$number
            set values [lmap vector $order {dict get [lindex $pair [lsearch {old new} $vector]] $pin}]
            lassign [dict get $context levels $pin] low high
            append text [sine::data_source vdata_$net data_$net $values $period]\n
            append text [sine::stated_driver b$net $net data_$net "" $low $high]\n
        }
        incr number
    }

    # copies
    set index 0
    set number 0
    foreach pair $pairs {
        foreach load $loads {
            set nets [dict create [dict get $context output] y$index VPHI vphi_$index \
                VPHIB vphib_$index VPWR vpwr_$index VGND vgnd]
            foreach pin [dict get $context inputs] {
                dict set nets $pin [string tolower $pin]_$number
            }
            append text [sine::clocks _$index]
            append text "vvpwr_$index vpwr_$index 0 $::deck::vdd\n"
            append text [deck::instance x$index $cell $ports $nets]\n
            append text "cload$index y$index 0 [deck::number $load]\n"
            incr index
        }
        incr number
    }
    append text $::deck::options\n

    append text ".control\n"
    append text [deck::tran [expr {([llength $order] + 0.02) * $period}] [expr {$period / 500.0}] 2500]\n
    for {set index 0} {$index < [llength $pairs] * [llength $loads]} {incr index} {
        set sources [list vvphi_$index vphi_$index vvphib_$index vphib_$index vvpwr_$index vpwr_$index]
        foreach {kind at} $periods {
            set start [expr {$at * $period}]
            set stop [expr {($at + 1) * $period}]
            append text [mqserl::energy_lines e_${kind}_$index $sources $start $stop]
            append text "echo \"result p0 e_${kind}_$index \$&e_${kind}_$index\"\n"
            foreach {edge time} [list start $start stop $stop] {
                set name y_${kind}_${edge}_$index
                append text "meas tran $name find v(y$index) at=[deck::number $time]\n"
                append text "echo \"result p0 $name \$&$name\"\n"
            }
        }
    }
    append text ".endc\n.end\n"
    return $text
}

proc liberty_energy::names {count} {
    variable periods
    set names {}
    for {set index 0} {$index < $count} {incr index} {
        foreach {kind at} $periods {
            lappend names e_${kind}_$index y_${kind}_start_$index y_${kind}_stop_$index
        }
    }
    return $names
}

# Measures of a run with count copies, or an error naming what is missing
proc liberty_energy::read_results {file count} {
    return [dict get [measure::read $file p0 [names $count]] p0]
}

# Energy of one period less the change of energy stored in the load, in pJ
proc liberty_energy::period_energy {values kind index load} {
    set start [dict get $values y_${kind}_start_$index]
    set stop [dict get $values y_${kind}_stop_$index]
    set stored [expr {0.5 * $load * ($stop * $stop - $start * $start)}]
    return [expr {([dict get $values e_${kind}_$index] - $stored) * 1e12}]
}

# Worst simulated entry of each table at one load, as kind -> {value label}.
# energies holds, for each pair, its four periods net of the load. An output
# arc is its edge period less the next period, in which the cell evaluates
# the same output again, and VPHI in one input state is that second period
# alone. Like the characteriser, we keep the greatest candidate.
proc liberty_energy::entries {function pairs energies} {
    set candidates [dict create]
    foreach pair $pairs periods $energies {
        lassign $pair old new
        foreach {vector from edge again} [list $new $old new new_again $old $new old old_again] {
            set direction [mqserl::direction [deck::evaluate $function $vector]]
            set label "[characterise::when $from] to [characterise::when $vector]"
            set held [dict get $periods $again]
            dict lappend candidates $direction [list [expr {[dict get $periods $edge] - $held}] $label]
            dict lappend candidates "when [characterise::when $vector]" [list $held $label]
        }
    }
    set worst [dict create]
    dict for {kind list} $candidates {
        dict set worst $kind [sine::greatest $list]
    }
    return $worst
}

# Simulated over Liberty for the named entries, as {ratio label} pairs
proc liberty_energy::ratios {simulated tables kinds label} {
    set pairs {}
    foreach kind $kinds {
        if {![dict exists $simulated $kind]} {
            error "liberty_energy: the run gives no $kind $label"
        }
        set table [dict get $tables $kind]
        if {$table <= 0} {
            error "liberty_energy: Liberty gives $table pJ for $kind $label"
        }
        lappend pairs [list [expr {[dict get $simulated $kind] / $table}] "$kind $label"]
    }
    return $pairs
}

# Every ratio of a run against one Liberty. VPHI's own table has no load
# axis and holds its largest value, which comes at the largest load, so it
# is compared there alone.
proc liberty_energy::compare {context file values pairs slew loads} {
    variable periods
    set count [llength $loads]
    set all {}
    set index 0
    foreach load $loads {
        set label "at [deck::number [expr {$load * 1e15}]] fF"
        set energies {}
        for {set number 0} {$number < [llength $pairs]} {incr number} {
            set copy [expr {$number * $count + $index}]
            set periods_net [dict create]
            foreach {kind at} $periods {
                dict set periods_net $kind [period_energy $values $kind $copy $load]
            }
            lappend energies $periods_net
        }
        set worst [entries [dict get $context function] $pairs $energies]
        set simulated [dict map {kind pick} $worst {lindex $pick 0}]
        set tables [table_energies $file [dict get $context cell] [dict get $context inputs] \
            [dict get $context output] [expr {$slew * 1e9}] [expr {$load * 1e12}]]

        set kinds {rise fall}
        if {$index == $count - 1} {
            foreach state [states [dict get $context inputs]] {
                lappend kinds "when $state"
            }
        }
        foreach pair [ratios $simulated $tables $kinds $label] kind $kinds {
            lappend all $pair
            puts [format "liberty_energy: %s (%s), %.3f fJ simulated, %.3f fJ in Liberty, ratio %.4f" \
                [lindex $pair 1] [lindex [dict get $worst $kind] 1] \
                [expr {[dict get $simulated $kind] * 1e3}] \
                [expr {[dict get $tables $kind] * 1e3}] [lindex $pair 0]]
        }
        incr index
    }
    return $all
}

proc liberty_energy::report {ratios} {
    lassign [sine::least $ratios] least least_at
    lassign [sine::greatest $ratios] greatest greatest_at
    puts "liberty_energy: least ratio at $least_at, greatest at $greatest_at"
    sine::figure ratio_least $least
    sine::figure ratio_greatest $greatest
}

# The row of the tables at the nominal slew, every load, so that rise and
# fall, which differ most at the light loads, cannot trade places unseen
proc liberty_energy::main {arguments} {
    set context [sine::cell_context liberty_energy $arguments]
    set slew $::characterise::nominal_slew
    set loads [characterise::loads [dict get $context max_capacitance]]
    set pairs [pairs $context]
    set file [file join $::sine::root lib zirad__[dict get $context corner name].lib]

    # A Liberty without the cell fails here rather than after the run
    table_energies $file [dict get $context cell] [dict get $context inputs] \
        [dict get $context output] [expr {$slew * 1e9}] [expr {[lindex $loads end] * 1e12}]

    set results [sine::run $context [list [list run [deck $context $pairs $slew $loads]]] \
        [dict create run p0] [names [expr {[llength $pairs] * [llength $loads]}]]]
    report [compare $context $file [dict get $results run p0] $pairs $slew $loads]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    sine::main liberty_energy {liberty_energy::main $argv}
}
