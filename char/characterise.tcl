#!/usr/bin/env tclsh
# Liberty and specify for our cells: tclsh char/characterise.tcl ?-workers N? CELL ...

set root [file normalize [file join [file dirname [info script]] ..]]
foreach part {queue measure config edges decks mqserl liberty specify} {
    source [file join $root char $part.tcl]
}

namespace eval characterise {
    variable generator "char/characterise.tcl (make lib) on the netlists of signoff extract"
    variable slews {0.74e-9 1.48e-9 2.95e-9 14.8e-9 73.8e-9}
    variable constraint_slews {0.74e-9 1.48e-9 73.8e-9}
    # nominal point of the specify blocks: the 200 MHz power clock
    variable nominal_slew 1.48e-9
    variable nominal_load_index 2
}

# The decks drive every supply and level at deck::vdd
proc characterise::check_corners {corners} {
    foreach corner $corners {
        if {[dict get [deck::corner $corner] vdd] != $::deck::vdd} {
            error "characterise: corner $corner is not at the $::deck::vdd V that the decks drive"
        }
    }
}

# Five loads from 1 fF to the cell's max_capacitance
proc characterise::loads {max_capacitance} {
    set loads {}
    foreach step {0 1 2 3 4} {
        lappend loads [expr {$step == 0 ? 1e-15 : $max_capacitance * $step / 4.0}]
    }
    return $loads
}

proc characterise::read_spec {file} {
    if {![file isfile $file]} {
        error "characterise: no cell description $file"
    }
    set chan [open $file r]
    set text [read $chan]
    close $chan
    set spec [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        dict set spec [lindex $line 0] [lrange $line 1 end]
    }
    foreach key {kind inputs output function max_capacitance} {
        if {![dict exists $spec $key]} {
            error "characterise: $file has no $key"
        }
    }
    if {[dict get $spec kind] ne "mqserl"} {
        error "characterise: cell kind [dict get $spec kind] in $file is not handled"
    }
    dict set spec function [join [dict get $spec function]]
    dict set spec output [lindex [dict get $spec output] 0]
    dict set spec max_capacitance [lindex [dict get $spec max_capacitance] 0]
    return $spec
}

# Area from the committed LEF
proc characterise::area {file} {
    if {![file isfile $file]} {
        error "characterise: no LEF $file"
    }
    set chan [open $file r]
    set text [read $chan]
    close $chan
    if {![regexp {\n\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $text -> width height]} {
        error "characterise: no SIZE in $file"
    }
    return [expr {$width * $height}]
}

proc characterise::when {vector} {
    set terms {}
    dict for {pin value} $vector {
        lappend terms [expr {$value ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

proc characterise::sense {cell pin} {
    set senses {}
    foreach sensitised [mqserl::sensitising $cell] {
        lassign $sensitised name side
        if {$name ne $pin} {
            continue
        }
        set high [deck::evaluate [dict get $cell function] [dict merge $side [dict create $pin 1]]]
        lappend senses [expr {$high ? "positive_unate" : "negative_unate"}]
    }
    set senses [lsort -unique $senses]
    return [expr {[llength $senses] == 1 ? [lindex $senses 0] : "non_unate"}]
}

# Rows of a table over a grid of {first second} points, each entry the worst
# of the candidates that pick gives at that point
proc characterise::rows {first second kind pick} {
    set rows {}
    set number 0
    foreach a $first {
        set row {}
        foreach b $second {
            lappend row [liberty::worst $kind [{*}$pick p$number]]
            incr number
        }
        lappend rows $row
    }
    return $rows
}

# Decks of one cell at one corner, as {job deck} pairs
proc characterise::decks {cell} {
    variable slews
    variable constraint_slews
    set loads [loads [dict get $cell max_capacitance]]
    set decks [list \
        vphi [mqserl::vphi_deck $cell $slews $loads] \
        input [mqserl::input_deck $cell $slews $loads] \
        capacitance [mqserl::capacitance_deck $cell [lindex $slews 0] [lindex $loads 0]] \
        leakage [mqserl::leakage_deck $cell] \
        energy [mqserl::energy_deck $cell $slews $loads]]
    foreach sensitised [mqserl::sensitising $cell] {
        lassign $sensitised pin side
        foreach kind {setup hold} {
            foreach value {1 0} {
                set job ${kind}_${pin}_[mqserl::direction $value]
                if {[dict size $side] > 0} {
                    append job _[deck::vector_name $side]
                }
                lappend decks $job [mqserl::constraint_deck $cell $kind $pin $side $value \
                    $constraint_slews $constraint_slews]
            }
        }
    }
    return $decks
}

# Figures of one cell at one corner from the measures of its decks
proc characterise::assemble {cell decks results} {
    variable slews
    variable constraint_slews
    set loads [loads [dict get $cell max_capacitance]]
    set inputs [dict get $cell inputs]
    set data [dict create name [dict get $cell name] inputs $inputs \
        output [dict get $cell output] function [dict get $cell function] \
        area [dict get $cell area] max_capacitance [dict get $cell max_capacitance] \
        slews $slews loads $loads]

    # VPHI rising to the output
    set deck [dict get $decks vphi]
    set values [dict get $results vphi]
    foreach edge {rise fall} flag {1 0} {
        foreach figure {delay slew} kind {delay transition} {
            set pick [list apply {{values tags flag figure point} {
                set candidates {}
                foreach {tag meaning} $tags {
                    if {[dict get $meaning value] == $flag} {
                        if {[dict exists $values $point ${figure}_$tag]} {
                            lappend candidates [dict get $values $point ${figure}_$tag]
                        }
                    }
                }
                return $candidates
            }} $values [dict get $deck tags] $flag $figure]
            dict set data arcs VPHI $figure $edge [rows $slews $loads $kind $pick]
        }
    }

    # inputs to the output while open, slowest history and side state
    set deck [dict get $decks input]
    set values [dict get $results input]
    foreach pin $inputs {
        dict set data senses $pin [sense $cell $pin]
        foreach edge {rise fall} flag {1 0} {
            foreach figure {delay slew} kind {delay transition} {
                set pick [list apply {{values tags flag figure pin point} {
                    set candidates {}
                    foreach {tag meaning} $tags {
                        if {[dict get $meaning value] == $flag && [dict get $meaning pin] eq $pin
                                && [dict exists $values $point ${figure}_$tag]} {
                            lappend candidates [dict get $values $point ${figure}_$tag]
                        }
                    }
                    return $candidates
                }} $values [dict get $deck tags] $flag $figure $pin]
                dict set data arcs $pin $figure $edge [rows $slews $loads $kind $pick]
            }
        }
    }

    # setup and hold against VPHI falling, worst side state
    foreach pin $inputs {
        foreach kind {setup hold} {
            foreach edge {rise fall} {
                set jobs {}
                dict for {job deck} $decks {
                    if {[string match ${kind}_${pin}_${edge}* $job]} {
                        lappend jobs $job
                    }
                }
                set pick [list apply {{results jobs kind point} {
                    set candidates {}
                    foreach job $jobs {
                        lappend candidates [dict get $results $job $point $kind]
                    }
                    return $candidates
                }} $results $jobs $kind]
                dict set data constraints $pin $kind $edge \
                    [rows $constraint_slews $constraint_slews constraint $pick]
            }
        }
    }

    # pin capacitance, greatest over states and edges
    set deck [dict get $decks capacitance]
    set values [dict get $results capacitance]
    foreach pin [concat $inputs VPHI VPHIB] {
        set candidates {}
        foreach {tag meaning} [dict get $deck tags] {
            if {[dict get $meaning pin] eq $pin} {
                foreach edge {up down} {
                    lappend candidates [dict get $values p0 ${edge}_$tag]
                }
            }
        }
        dict set data capacitance $pin [liberty::worst capacitance $candidates]
    }

    # leakage of every state, open and closed
    set deck [dict get $decks leakage]
    set values [dict get $results leakage]
    set leakage {}
    foreach {tag meaning} [dict get $deck tags] {
        set condition [when [dict get $meaning vector]]
        append condition [expr {[dict get $meaning open] ? "&VPHI" : "&!VPHI"}]
        lappend leakage $condition [liberty::check leakage [dict get $values p0 power_$tag]]
    }
    dict set data leakage $leakage

    # Energy: drawn minus returned over each period, less what the load
    # stores. An edge period's energy less the energy of evaluating the same
    # output again goes on the arc, and the latter on VPHI in that state.
    set deck [dict get $decks energy]
    set values [dict get $results energy]
    set arc [dict create rise {} fall {}]
    set steady [dict create]
    set number 0
    foreach slew $slews {
        foreach load $loads {
            set point p$number
            foreach {tag meaning} [dict get $deck tags] {
                set stored {}
                for {set cycle 2} {$cycle <= 5} {incr cycle} {
                    set before [dict get $values $point y[expr {$cycle - 1}]_$tag]
                    set after [dict get $values $point y${cycle}_$tag]
                    dict set stored $cycle [expr {0.5 * $load * ($after * $after - $before * $before)}]
                }
                set net [dict create]
                for {set cycle 2} {$cycle <= 5} {incr cycle} {
                    dict set net $cycle [expr {[dict get $values $point e${cycle}_$tag] - [dict get $stored $cycle]}]
                }
                foreach {edge_cycle steady_cycle vector} [list 2 3 [dict get $meaning new] 4 5 [dict get $meaning old]] {
                    set edge [mqserl::direction [deck::evaluate [dict get $cell function] $vector]]
                    set again [dict get $net $steady_cycle]
                    dict lappend arc $edge [list $point [expr {[dict get $net $edge_cycle] - $again}]]
                    dict lappend steady [when $vector] [list $slew $again]
                }
            }
            incr number
        }
    }
    foreach edge {rise fall} {
        set pick [list apply {{entries point} {
            set candidates {}
            foreach entry $entries {
                if {[lindex $entry 0] eq $point} {
                    lappend candidates [lindex $entry 1]
                }
            }
            return $candidates
        }} [dict get $arc $edge]]
        dict set data arc_energy $edge [rows $slews $loads energy $pick]
    }
    set steady_rows {}
    foreach condition [lsort [dict keys $steady]] {
        set row {}
        foreach slew $slews {
            set candidates {}
            foreach entry [dict get $steady $condition] {
                if {[lindex $entry 0] == $slew} {
                    lappend candidates [lindex $entry 1]
                }
            }
            lappend row [liberty::worst energy $candidates]
        }
        lappend steady_rows $condition $row
    }
    dict set data steady_energy $steady_rows
    return $data
}

proc characterise::main {arguments} {
    global root
    variable generator
    variable slews
    variable constraint_slews
    variable nominal_slew
    variable nominal_load_index

    set workers 0
    set cells {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments argument]
        switch -- $argument {
            -workers {
                set arguments [lassign $arguments workers]
            }
            default {
                lappend cells $argument
            }
        }
    }
    if {[llength $cells] == 0} {
        error "usage: tclsh char/characterise.tcl ?-workers N? CELL ..."
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "characterise: PDK_ROOT is not set"
    }

    set settings [config::read_toml [file join $root signoff library.toml]]
    set corners [dict get [config::read_toml [file join $root signoff zirad.limits.toml]] corners]
    if {[llength $corners] == 0} {
        error "characterise: signoff/zirad.limits.toml names no corner"
    }
    set build [file join $root build]
    check_corners $corners

    # decks of every cell at every corner, in one queue
    set jobs {}
    set plan [dict create]
    foreach name $cells {
        set spec [read_spec [file join $root cells $name $name.char]]
        set netlist [file join $build extracted $name.spice]
        if {![dict exists $settings levels $name]} {
            error "characterise: signoff/library.toml gives no levels for $name"
        }
        foreach corner $corners {
            set cell [dict merge $spec [dict create name $name netlist $netlist \
                ports [deck::ports $netlist $name] levels [dict get $settings levels $name] \
                corner [deck::corner $corner] waveform [dict get $settings waveform] \
                area [area [file join $root lef $name.lef]]]]
            set decks [decks $cell]
            dict set plan $name $corner [list $cell $decks]
            dict for {job deck} $decks {
                set dir [file join $build char $name $corner $job]
                file delete -force $dir
                runqueue::prepare $dir
                set chan [open [file join $dir deck.sp] w]
                puts -nonewline $chan [dict get $deck text]
                close $chan
                lappend jobs [list $name/$corner/$job $dir deck.sp]
            }
        }
    }

    set started [clock milliseconds]
    set outcome [runqueue::run $jobs $workers]
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]

    # wall time of every run, for the CI budget
    set chan [open [file join $build char times.txt] w]
    dict for {job run} $outcome {
        puts $chan [format "%-50s %8.2f s" $job [lindex $run 2]]
    }
    close $chan

    # measures, then Liberty for each corner
    set failures {}
    set library [dict create]
    set total_runs 0
    foreach corner $corners {
        set seconds 0.0
        set runs 0
        foreach name $cells {
            lassign [dict get $plan $name $corner] cell decks
            set results [dict create]
            dict for {job deck} $decks {
                lassign [dict get $outcome $name/$corner/$job] status log time
                set seconds [expr {$seconds + $time}]
                if {$status ne "ok"} {
                    lappend failures "$name $corner $job: $status"
                    continue
                }
                if {[catch {measure::read $log [dict get $deck points] [dict get $deck names]} values]} {
                    lappend failures "$name $corner $job: $values"
                    continue
                }
                dict set results $job $values
                if {[dict get $deck runs] > 0} {
                    incr runs [dict get $deck runs]
                } elseif {[catch {measure::read $log all runs} counted]} {
                    lappend failures "$name $corner $job: $counted"
                } else {
                    incr runs [expr {int([dict get $counted all runs])}]
                }
            }
            if {[llength $failures] == 0} {
                if {[catch {assemble $cell $decks $results} data]} {
                    lappend failures "$name $corner: $data"
                } else {
                    dict set library $corner $name $data
                }
            }
        }
        incr total_runs $runs
        puts [format "characterise: %s %.1f s of ngspice in %d runs" $corner $seconds $runs]
    }
    puts [format "characterise: %d runs in %.1f s on %d workers" $total_runs $wall \
        [expr {$workers > 0 ? $workers : [runqueue::cores]}]]
    if {[llength $failures] > 0} {
        foreach failure $failures {
            puts stderr "characterise: $failure"
        }
        exit 1
    }

    # one Liberty file for each corner
    file mkdir [file join $build lib] [file join $build verilog]
    set files [dict create]
    # the templates carry the first cell's loads, and each table its own
    set first_cell [lindex $cells 0]
    set loads [loads [dict get [lindex [dict get $plan $first_cell [lindex $corners 0]] 0] max_capacitance]]
    foreach corner $corners {
        set text [liberty::library_header [deck::corner $corner] $generator \
            [dict create slews $slews loads $loads constraint_slews $constraint_slews]]
        foreach name $cells {
            append text [liberty::mqserl_cell [dict get $library $corner $name]]
        }
        append text "\}\n"
        set file [file join $build lib zirad__$corner.lib]
        set chan [open $file w]
        puts -nonewline $chan $text
        close $chan
        dict set files $corner $file
        puts "characterise: wrote build/lib/zirad__$corner.lib"
    }

    # specify from the Liberty just written, typical values at the first corner
    foreach name $cells {
        set cell_loads [loads [dict get [lindex [dict get $plan $name [lindex $corners 0]] 0] max_capacitance]]
        set text [specify::verilog [file join $root cells $name $name.v] $name $files \
            [lindex $corners 0] [expr {$nominal_slew * 1e9}] \
            [expr {[lindex $cell_loads $nominal_load_index] * 1e12}] [expr {$nominal_slew * 1e9}] \
            "char/specify.tcl (make lib)"]
        set chan [open [file join $build verilog $name.v] w]
        puts -nonewline $chan $text
        close $chan
        puts "characterise: wrote build/verilog/$name.v"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {characterise::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
