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
        vphi_all [mqserl::vphi_deck $cell $slews $loads] \
        capacitance [mqserl::capacitance_deck $cell [lindex $slews 0] [lindex $loads 0]] \
        leakage [mqserl::leakage_deck $cell] \
        energy_all [mqserl::energy_deck $cell $slews $loads]]

    # One input arc instance to a deck, because an instance would take the
    # time steps of every other in its transient. Its own transient is then
    # cheaper, even with the longer step count that a slow edge needs alone.
    # The VPHI arc and energy instances all move at the same times, and their
    # slow points shift past the bounds of make char-compare when they run
    # alone, so they share one transient.
    dict for {tag meaning} [mqserl::input_instances $cell] {
        lappend decks input_$tag [mqserl::input_deck $cell $slews $loads [dict create $tag $meaning]]
    }

    # Constraints at the least and the greatest load, because the held output
    # is the storage node. Setup grows with the load and hold falls, and the
    # table takes the worse, which make char-walk finds.
    foreach sensitised [mqserl::sensitising $cell] {
        lassign $sensitised pin side
        foreach kind {setup hold} {
            foreach value {1 0} {
                foreach load [list [lindex $loads 0] [lindex $loads end]] weight {light heavy} {
                    set job ${kind}_${pin}_[mqserl::direction $value]
                    if {[dict size $side] > 0} {
                        append job _[deck::vector_name $side]
                    }
                    lappend decks ${job}_$weight [mqserl::constraint_deck $cell $kind $pin $side $value \
                        $constraint_slews $constraint_slews $load]
                }
            }
        }
    }
    return $decks
}

# Tags and measured values of the decks whose jobs match pattern, as one deck
proc characterise::merged {decks results pattern} {
    set tags {}
    set values [dict create]
    dict for {job deck} $decks {
        if {![string match $pattern $job]} {
            continue
        }
        lappend tags {*}[dict get $deck tags]
        dict for {point measures} [dict get $results $job] {
            dict for {name value} $measures {
                dict set values $point $name $value
            }
        }
    }
    if {[llength $tags] == 0} {
        error "characterise: no deck matches $pattern"
    }
    return [dict create tags $tags values $values]
}

# Points of each timing deck that set a Liberty entry, as job -> points.
# Every candidate within margin of the slowest counts, where margin is the
# search resolution for setup and hold, whose searches land anywhere within
# it, and none for the arcs, which run the same transient either way.
proc characterise::setters {cell decks results} {
    set entries [dict create]
    # arcs: {pin edge figure point} -> {job value ...}
    foreach {pattern pins} [list vphi_* VPHI input_* [dict get $cell inputs]] {
        dict for {job deck} $decks {
            if {![string match $pattern $job]} {
                continue
            }
            foreach {tag meaning} [dict get $deck tags] {
                set pin [expr {$pattern eq "vphi_*" ? "VPHI" : [dict get $meaning pin]}]
                dict for {point measures} [dict get $results $job] {
                    foreach figure {delay slew} {
                        dict lappend entries [list $pin [dict get $meaning value] $figure $point] \
                            $job [dict get $measures ${figure}_$tag]
                    }
                }
            }
        }
    }
    set margins [dict create]
    dict for {job deck} $decks {
        if {[regexp {^(setup|hold)_([^_]+)_(rise|fall)} $job -> kind pin edge]} {
            dict for {point measures} [dict get $results $job] {
                set key [list $pin $kind $edge $point]
                dict lappend entries $key $job [dict get $measures $kind]
                dict set margins $key $mqserl::search_resolution
            }
        }
    }

    set needed [dict create]
    dict for {key candidates} $entries {
        set margin [expr {[dict exists $margins $key] ? [dict get $margins $key] : 0.0}]
        set worst [tcl::mathfunc::max {*}[lmap {job value} $candidates {set value}]]
        foreach {job value} $candidates {
            if {$value >= $worst - $margin} {
                dict set needed $job [lindex $key end] 1
            }
        }
    }
    dict for {job points} $needed {
        dict set needed $job [lsort -dictionary [dict keys $points]]
    }
    return $needed
}

# Stamp of the decks and netlist of one cell at one corner. The decks name
# the netlist and the model files by path, which differs between clones, so
# those lines are left out.
proc characterise::stamp {cell decks} {
    set chan [open [dict get $cell netlist] r]
    set text [read $chan]
    close $chan
    foreach job [lsort [dict keys $decks]] {
        append text $job\n
        regsub -all -line {^\.include .*$} [dict get $decks $job text] "" deck
        append text $deck
    }
    return [lindex [exec sha256sum << $text] 0]
}

# The slowest-state table of one cell, as corner -> {stamp STAMP points
# {job points ...}}, or empty when the cell has none
proc characterise::read_slowest {file} {
    if {![file exists $file]} {
        return {}
    }
    set chan [open $file r]
    set text [read $chan]
    close $chan
    set table [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        if {[catch {llength $line}] || [llength $line] < 3} {
            error "characterise: garbled line $number of $file"
        }
        set rest [lassign $line key corner]
        switch -- $key {
            stamp {
                if {[llength $rest] != 1 || ![regexp {^[0-9a-f]{64}$} [lindex $rest 0]]} {
                    error "characterise: garbled stamp on line $number of $file"
                }
                dict set table $corner stamp [lindex $rest 0]
            }
            points {
                set points [lassign $rest job]
                foreach point $points {
                    if {![regexp {^p\d+$} $point]} {
                        error "characterise: garbled point '$point' on line $number of $file"
                    }
                }
                dict set table $corner points $job $points
            }
            default {
                error "characterise: unknown line $number of $file: $key"
            }
        }
    }
    dict for {corner entry} $table {
        if {![dict exists $entry stamp] || ![dict exists $entry points]} {
            error "characterise: $file gives $corner no stamp or no points"
        }
    }
    return $table
}

proc characterise::write_slowest {file cell_name table} {
    set chan [open $file w]
    puts $chan "# Generated by char/characterise.tcl -walk (make char-walk); do not edit."
    puts $chan "# Points of each timing deck of $cell_name that set a Liberty entry, at each"
    puts $chan "# corner, for the decks and netlist whose stamp is given."
    dict for {corner entry} $table {
        puts $chan "stamp $corner [dict get $entry stamp]"
        dict for {job points} [dict get $entry points] {
            puts $chan "points $corner $job [join $points]"
        }
    }
    close $chan
}

# Only the points of each timing deck that the table names. Timing decks that
# the table leaves out are dropped. The other decks run whole.
proc characterise::prune {decks points} {
    set pruned [dict create]
    dict for {job deck} $decks {
        if {![regexp {^(vphi|input|setup|hold)_} $job]} {
            dict set pruned $job $deck
            continue
        }
        if {![dict exists $points $job]} {
            continue
        }
        set blocks {}
        foreach point [dict get $points $job] {
            set index [lsearch -exact [dict get $deck points] $point]
            if {$index < 0} {
                error "characterise: the slowest-state table names $point, which $job lacks"
            }
            lappend blocks [lindex [dict get $deck blocks] $index]
        }
        dict set deck points [dict get $points $job]
        dict set deck blocks $blocks
        if {[dict get $deck runs] > 0} {
            dict set deck runs [llength $blocks]
        }
        dict set deck text [deck::compose $deck]
        dict set pruned $job $deck
    }
    return $pruned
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
    set deck [merged $decks $results vphi_*]
    set values [dict get $deck values]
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
    set deck [merged $decks $results input_*]
    set values [dict get $deck values]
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
                        if {[dict exists $results $job $point $kind]} {
                            lappend candidates [dict get $results $job $point $kind]
                        }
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
    set deck [merged $decks $results energy_*]
    set values [dict get $deck values]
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

# Batches in falling order of their cost: instances times transients times
# the transistors of the cell, with a constraint search taken as a dozen
# transients at each point. transistors maps each cell to its count.
proc characterise::by_cost {batches transistors} {
    set costed {}
    foreach batch $batches {
        set deck [lindex $batch 2]
        set transients [llength [dict get $deck points]]
        if {[dict get $deck runs] == 0} {
            set transients [expr {12 * $transients}]
        }
        set instances [expr {max(1, [llength [dict get $deck tags]] / 2)}]
        set cell [lindex [split [lindex $batch 0] /] 0]
        lappend costed [list [expr {$transients * $instances * [dict get $transistors $cell]}] $batch]
    }
    return [lmap entry [lsort -real -decreasing -index 0 $costed] {lindex $entry 1}]
}

# Runs each batch {name dir deck} and reads its measures. A batch that fails
# runs again one point to a deck, so that a point that fails to converge never
# hides the others. Returns name -> reading, where a reading holds values
# (point -> measure -> value) of every point read, runs, seconds of ngspice,
# the profile (transients, simulated seconds and time points) and failures,
# which is empty when every point was read.
proc characterise::run_batches {batches workers} {
    set jobs {}
    foreach batch $batches {
        lassign $batch name dir deck
        lappend jobs [write_deck $name $dir [dict get $deck text]]
    }
    set outcome [runqueue::run $jobs $workers]

    set readings [dict create]
    set again {}
    foreach batch $batches {
        lassign $batch name dir deck
        lassign [dict get $outcome $name] status log seconds
        set reading [read_run $deck [dict get $deck points] $status $log $seconds]
        dict set readings $name $reading
        if {[llength [dict get $reading failures]] > 0 && [llength [dict get $deck points]] > 1} {
            set index 0
            foreach point [dict get $deck points] {
                lappend again [write_deck $name/$point [file join $dir $point] \
                    [deck::compose $deck $index]]
                incr index
            }
        }
    }
    if {[llength $again] == 0} {
        return $readings
    }

    set outcome [runqueue::run $again $workers]
    foreach batch $batches {
        lassign $batch name dir deck
        if {![dict exists $outcome $name/[lindex [dict get $deck points] 0]]} {
            continue
        }
        set merged [dict create values {} runs 0 seconds [dict get $readings $name seconds] \
            profile {0 0 0} failures {}]
        foreach point [dict get $deck points] {
            lassign [dict get $outcome $name/$point] status log seconds
            set reading [read_run $deck [list $point] $status $log $seconds]
            foreach key {runs seconds} {
                dict set merged $key [expr {[dict get $merged $key] + [dict get $reading $key]}]
            }
            dict set merged profile [lmap total [dict get $merged profile] part [dict get $reading profile] {
                expr {$total + $part}
            }]
            dict set merged values [dict merge [dict get $merged values] [dict get $reading values]]
            foreach failure [dict get $reading failures] {
                dict lappend merged failures "$point alone: $failure"
            }
        }
        dict set readings $name $merged
    }
    return $readings
}

proc characterise::write_deck {name dir text} {
    file delete -force $dir
    runqueue::prepare $dir
    set chan [open [file join $dir deck.sp] w]
    puts -nonewline $chan $text
    close $chan
    return [list $name $dir deck.sp]
}

# Reading of one ngspice run of a deck over the given points
proc characterise::read_run {deck points status log seconds} {
    set reading [dict create values {} runs 0 seconds $seconds profile {0 0 0} failures {}]
    if {$status ne "ok"} {
        dict set reading failures [list $status]
        return $reading
    }
    if {[catch {measure::read $log $points [dict get $deck names]} values]} {
        dict set reading failures [list $values]
        return $reading
    }
    dict set reading values $values
    if {[dict get $deck runs] > 0} {
        dict set reading runs [llength $points]
    } elseif {[catch {measure::read $log all runs} counted]} {
        dict set reading failures [list $counted]
    } else {
        dict set reading runs [expr {int([dict get $counted all runs])}]
    }
    dict set reading profile [profile $log]
    return $reading
}

# Transients, simulated seconds and time points of one ngspice log, from the
# lines that mqserl::transient adds
proc characterise::profile {log} {
    set chan [open $log r]
    set text [read $chan]
    close $chan
    set transients 0
    set simulated 0.0
    foreach {- stop} [regexp -all -inline -line {^profile (\S+)$} $text] {
        incr transients
        set simulated [expr {$simulated + $stop}]
    }
    set points 0
    foreach {- count} [regexp -all -inline -line {^Transient timepoints = (\d+)$} $text] {
        incr points $count
    }
    return [list $transients $simulated $points]
}

# Seconds, runs and profile of every deck, and their sums by cell and kind
proc characterise::write_profile {dir readings} {
    file mkdir $dir
    set chan [open [file join $dir times.txt] w]
    set sums [dict create]
    dict for {name reading} $readings {
        lassign [split $name /] cell corner job
        lassign [dict get $reading profile] transients simulated points
        puts $chan [format "%-50s %8.2f s %6d transients %10.1f ns %9d points" $name \
            [dict get $reading seconds] $transients [expr {$simulated * 1e9}] $points]
        set key [list $cell [lindex [split $job _] 0]]
        set sum [expr {[dict exists $sums $key] ? [dict get $sums $key] : {0 0 0 0 0}}]
        dict set sums $key [lmap total $sum part [list 1 [dict get $reading seconds] $transients $simulated $points] {
            expr {$total + $part}
        }]
    }
    close $chan

    set chan [open [file join $dir profile.txt] w]
    puts $chan [format "%-16s %-12s %6s %10s %11s %12s %12s" cell kind decks seconds transients \
        "simulated us" points]
    foreach key [lsort [dict keys $sums]] {
        lassign [dict get $sums $key] decks seconds transients simulated points
        puts $chan [format "%-16s %-12s %6d %10.1f %11d %12.2f %12d" {*}$key $decks $seconds \
            $transients [expr {$simulated * 1e6}] $points]
    }
    close $chan
}

proc characterise::main {arguments} {
    global root
    variable generator
    variable slews
    variable constraint_slews
    variable nominal_slew
    variable nominal_load_index

    set workers 0
    set walk 0
    set cells {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments argument]
        switch -- $argument {
            -workers {
                set arguments [lassign $arguments workers]
            }
            -walk {
                set walk 1
            }
            default {
                lappend cells $argument
            }
        }
    }
    if {[llength $cells] == 0} {
        error "usage: tclsh char/characterise.tcl ?-workers N? ?-walk? CELL ..."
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
    set batches {}
    set plan [dict create]
    set stamps [dict create]
    set transistors [dict create]
    foreach name $cells {
        set spec [read_spec [file join $root cells $name $name.char]]
        set netlist [file join $build extracted $name.spice]
        dict set transistors $name [llength [lsearch -all -glob [deck::used_devices $netlist] {subckt *fet*}]]
        if {![dict exists $settings levels $name]} {
            error "characterise: signoff/library.toml gives no levels for $name"
        }
        foreach corner $corners {
            set cell [dict merge $spec [dict create name $name netlist $netlist \
                ports [deck::ports $netlist $name] levels [dict get $settings levels $name] \
                corner [deck::corner $corner] waveform [dict get $settings waveform] \
                area [area [file join $root lef $name.lef]]]]
            set decks [decks $cell]
            set stamp [stamp $cell $decks]
            dict set stamps $name $corner $stamp
            if {!$walk} {
                set table [read_slowest [file join $root cells $name $name.slowest]]
                if {[dict exists $table $corner stamp] && [dict get $table $corner stamp] eq $stamp} {
                    set decks [prune $decks [dict get $table $corner points]]
                } else {
                    puts "characterise: $name at $corner runs every timing point, because\
                        cells/$name/$name.slowest was made on other decks or another netlist (make char-walk)"
                }
            }
            dict set plan $name $corner [list $cell $decks]
            dict for {job deck} $decks {
                lappend batches [list $name/$corner/$job [file join $build char $name $corner $job] $deck]
            }
        }
    }

    set started [clock milliseconds]
    set outcome [run_batches [by_cost $batches $transistors] $workers]
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]
    write_profile [file join $build char] $outcome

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
            set complete 1
            dict for {job deck} $decks {
                set reading [dict get $outcome $name/$corner/$job]
                set seconds [expr {$seconds + [dict get $reading seconds]}]
                incr runs [dict get $reading runs]
                foreach failure [dict get $reading failures] {
                    lappend failures "$name $corner $job: $failure"
                    set complete 0
                }
                dict set results $job [dict get $reading values]
            }
            if {$complete} {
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

    # points that set each entry, for the runs that follow
    if {$walk} {
        foreach name $cells {
            set table [dict create]
            foreach corner $corners {
                lassign [dict get $plan $name $corner] cell decks
                set results [dict create]
                dict for {job reading} $outcome {
                    lassign [split $job /] job_cell job_corner job_name
                    if {$job_cell eq $name && $job_corner eq $corner} {
                        dict set results $job_name [dict get $reading values]
                    }
                }
                dict set table $corner stamp [dict get $stamps $name $corner]
                dict set table $corner points [setters $cell $decks $results]
            }
            write_slowest [file join $root cells $name $name.slowest] $name $table
            puts "characterise: wrote cells/$name/$name.slowest"
        }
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
