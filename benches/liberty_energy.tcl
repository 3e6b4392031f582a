#!/usr/bin/env tclsh
# Liberty energy of zi_mq_inv_1 against a full-sine run: tclsh benches/liberty_energy.tcl ?-corner NAME?

source [file join [file dirname [info script]] sine.tcl]

namespace eval liberty_energy {
    # A for each period, driven as characterisation drives it and moving at
    # the troughs: Y falls in period 6, is evaluated again in 7, rises in 8
    # and is evaluated again in 9
    variable values {0 0 1 1 0 0 1 1 0 0}
    variable periods {fall 6 low 7 rise 8 high 9}
}

# Internal power of zi_mq_inv_1 at one slew and load, in pJ: rise and fall
# of Y on VPHI, and VPHI evaluating with A high (Y low) and with A low
proc liberty_energy::table_energies {file slew load} {
    if {![file isfile $file]} {
        error "liberty_energy: no Liberty $file"
    }
    set chan [open $file r]
    set items [specify::parse [read $chan]]
    close $chan
    set library [lindex [specify::groups $items library] 0]
    if {$library eq ""} {
        error "liberty_energy: no library group in $file"
    }
    set body [lindex $library 3]
    set cell ""
    foreach group [specify::groups $body cell] {
        if {[lindex $group 2 0] eq "zi_mq_inv_1"} {
            set cell [lindex $group 3]
        }
    }
    if {$cell eq ""} {
        error "liberty_energy: no zi_mq_inv_1 in $file"
    }

    set energies [dict create]
    foreach pin [specify::groups $cell pin] {
        set name [lindex $pin 2 0]
        foreach power [specify::groups [lindex $pin 3] internal_power] {
            set power_items [lindex $power 3]
            if {$name eq "Y" && [specify::attribute $power_items related_pin] eq "VPHI"} {
                foreach {group edge} {rise_power rise fall_power fall} {
                    set table [lindex [specify::groups $power_items $group] 0]
                    if {$table eq ""} {
                        error "liberty_energy: no $group on Y in $file"
                    }
                    dict set energies $edge [specify::entry $body $table $slew $load]
                }
            } elseif {$name eq "VPHI"} {
                set when [specify::attribute $power_items when]
                if {$when ni {A !A}} {
                    error "liberty_energy: VPHI power of zi_mq_inv_1 in $file has when '$when', not A or !A"
                }
                set table [lindex [specify::groups $power_items rise_power] 0]
                if {$table eq ""} {
                    error "liberty_energy: no rise_power on VPHI when $when in $file"
                }
                dict set energies [dict get {A low !A high} $when] [specify::entry $body $table $slew]
            }
        }
    }
    foreach key {rise fall low high} {
        if {![dict exists $energies $key]} {
            error "liberty_energy: no $key energy of zi_mq_inv_1 in $file"
        }
    }
    return $energies
}

# One run: a copy of the cell for each load, each on its own sources
proc liberty_energy::deck {context slew loads} {
    variable values
    variable periods
    set period [expr {$slew / [mqserl::sine_span]}]
    set corner [dict get $context corner]
    set ports [deck::ports [dict get $context netlist] zi_mq_inv_1]

    set text "zi_mq_inv_1 energy per period at [dict get $corner name]\n"
    append text [dict get $context header]
    append text ".param freq=[deck::number [expr {1.0 / $period}]]\n"
    append text [sine::clocks ""]
    append text "vvgnd vgnd 0 0\n"
    append text [sine::data_source vdata data $values $period]\n
    append text [sine::stated_driver ba a data "" [dict get $context low] [dict get $context high]]\n
    set index 0
    foreach load $loads {
        append text [sine::clocks _$index]
        append text "vvpwr_$index vpwr_$index 0 $::deck::vdd\n"
        append text [deck::instance x$index zi_mq_inv_1 $ports \
            [dict create A a Y y$index VPHI vphi_$index VPHIB vphib_$index VPWR vpwr_$index VGND vgnd]]\n
        append text "cload$index y$index 0 [deck::number $load]\n"
        incr index
    }
    append text $::deck::options\n

    append text ".control\n"
    append text [deck::tran [expr {([llength $values] + 0.02) * $period}] [expr {$period / 500.0}] 2500]\n
    for {set index 0} {$index < [llength $loads]} {incr index} {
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

# Energy of one period less the change of energy stored in the load, in pJ
proc liberty_energy::period_energy {values kind index load} {
    set start [dict get $values y_${kind}_start_$index]
    set stop [dict get $values y_${kind}_stop_$index]
    set stored [expr {0.5 * $load * ($stop * $stop - $start * $start)}]
    return [expr {([dict get $values e_${kind}_$index] - $stored) * 1e12}]
}

# Table entries from the run. An output arc is its edge period less the
# next period, in which the cell evaluates the same output again, and VPHI
# in one input state is that second period alone.
proc liberty_energy::entries {simulated} {
    return [dict create \
        rise [expr {[dict get $simulated rise] - [dict get $simulated high]}] \
        fall [expr {[dict get $simulated fall] - [dict get $simulated low]}] \
        high [dict get $simulated high] \
        low [dict get $simulated low]]
}

# Simulated over Liberty for the named entries, as {ratio label} pairs
proc liberty_energy::ratios {simulated tables kinds label} {
    set pairs {}
    foreach kind $kinds {
        set table [dict get $tables $kind]
        if {$table <= 0} {
            error "liberty_energy: Liberty gives $table pJ for $kind $label"
        }
        lappend pairs [list [expr {[dict get $simulated $kind] / $table}] "$kind $label"]
    }
    return $pairs
}

# The row of the tables at the nominal slew, every load, so that rise and
# fall, which differ most at the light loads, cannot trade places unseen
proc liberty_energy::main {arguments} {
    variable periods
    set context [sine::context liberty_energy $arguments]
    set slew $::characterise::nominal_slew
    set loads [characterise::loads [dict get $context max_capacitance]]
    set file [file join $::sine::root lib zirad__[dict get $context corner name].lib]

    set results [sine::run $context [list [list run [deck $context $slew $loads]]] \
        [dict create run p0] [names [llength $loads]]]
    set values [dict get $results run p0]

    # VPHI's own table has no load axis and holds its largest value, which
    # comes at the largest load, so it is compared there alone
    set all {}
    set index 0
    foreach load $loads {
        set label "at [deck::number [expr {$load * 1e15}]] fF"
        set tables [table_energies $file [expr {$slew * 1e9}] [expr {$load * 1e12}]]
        set simulated [dict create]
        foreach {kind at} $periods {
            dict set simulated $kind [period_energy $values $kind $index $load]
        }
        set simulated [entries $simulated]
        set kinds {rise fall}
        if {$index == [llength $loads] - 1} {
            lappend kinds high low
        }
        foreach pair [ratios $simulated $tables $kinds $label] kind $kinds {
            lappend all $pair
            puts [format "liberty_energy: %s, %.3f fJ simulated, %.3f fJ in Liberty, ratio %.4f" \
                [lindex $pair 1] [expr {[dict get $simulated $kind] * 1e3}] \
                [expr {[dict get $tables $kind] * 1e3}] [lindex $pair 0]]
        }
        incr index
    }
    lassign [sine::least $all] least least_at
    lassign [sine::greatest $all] greatest greatest_at
    puts "liberty_energy: least ratio at $least_at, greatest at $greatest_at"
    sine::figure ratio_least $least
    sine::figure ratio_greatest $greatest
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    sine::main liberty_energy {liberty_energy::main $argv}
}
