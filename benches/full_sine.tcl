#!/usr/bin/env tclsh
# Liberty grid of a cell under a continuous sine: tclsh benches/full_sine.tcl ?-sweep? ?-walk? -cell NAME ?-corner NAME? ?-workers N?

source [file join [file dirname [info script]] sine.tcl]

namespace eval full_sine {
    # loads of the sweep for the largest passing load
    variable sweep_step 0.5e-15
    variable sweep_last 40e-15
    # max_capacitance is a whole number of fF, so the next load up must fail
    variable next_step 1e-15
    # Each vector holds for two periods, and Y is read as P1 and N1 close at
    # the end of the first E of each new vector
    variable vector_periods 2
    # Vectors that pass through the slowest input state of each output edge.
    # They come from a run with -walk, which takes every change of vector
    # that moves Y and must give the same margins after any change of sizes.
    # The XOR falls slowest into A0B0 and rises slowest from A1B1 to A1B0,
    # so it needs a fourth vector.
    variable slowest {
        zi_mq_inv_1 {{A 0} {A 1} {A 0}}
        zi_mq_nand2_1 {{A 1 B 0} {A 1 B 1} {A 1 B 0}}
        zi_mq_xor2_1 {{A 0 B 1} {A 0 B 0} {A 1 B 1} {A 1 B 0}}
    }
}

# Grid loads and the sweep, in fF steps, without repeats
proc full_sine::loads {max_capacitance} {
    variable sweep_step
    variable sweep_last
    set loads [characterise::loads $max_capacitance]
    for {set index 1} {$index * $sweep_step <= $sweep_last * 1.000001} {incr index} {
        lappend loads [expr {$index * $sweep_step}]
    }
    return [sine::distinct_loads $loads]
}

# Vectors of a cell: its slowest states, or with walk every change of
# vector that moves Y, from every pin low
proc full_sine::vectors {cell inputs function walk} {
    variable slowest
    if {$walk} {
        set start [dict create]
        foreach pin $inputs {
            dict set start $pin 0
        }
        return [sine::walk $inputs $function $start]
    }
    if {![dict exists $slowest $cell]} {
        error "full_sine: no slowest input states for $cell; find them with -walk"
    }
    set vectors [dict get $slowest $cell]
    foreach vector $vectors {
        if {[lsort [dict keys $vector]] ne [lsort $inputs]} {
            error "full_sine: slowest state {$vector} of $cell does not give every input of $inputs"
        }
    }
    set senses [lsort -unique [lmap edge [edges $vectors $function] {lindex $edge 1}]]
    if {$senses ne {fall rise}} {
        error "full_sine: the slowest states of $cell do not move Y both ways"
    }
    return $vectors
}

# The E that moves Y for each change of vector that moves it, as
# {period edge label}
proc full_sine::edges {vectors function} {
    variable vector_periods
    set edges {}
    for {set index 1} {$index < [llength $vectors]} {incr index} {
        set old [lindex $vectors [expr {$index - 1}]]
        set new [lindex $vectors $index]
        set before [deck::evaluate $function $old]
        set after [deck::evaluate $function $new]
        if {$before != $after} {
            lappend edges [list [expr {$index * $vector_periods}] [expr {$after ? "rise" : "fall"}] \
                "[deck::vector_name $old] to [deck::vector_name $new]"]
        }
    }
    return $edges
}

proc full_sine::names {edges count} {
    set names {}
    for {set index 0} {$index < $count} {incr index} {
        foreach edge $edges {
            lassign $edge period sense
            lappend names $sense${period}_$index
        }
    }
    return $names
}

# One run: every load on its own copy of the cell, all behind the same inputs
proc full_sine::deck {context slew loads vectors} {
    variable vector_periods
    set period [expr {$slew / [mqserl::sine_span]}]
    set corner [dict get $context corner]
    set cell [dict get $context cell]
    set ports [deck::ports [dict get $context netlist] $cell]
    set edges [edges $vectors [dict get $context function]]

    set text "$cell full sine at [dict get $corner name], [deck::number [expr {$slew * 1e9}]] ns slew\n"
    append text [dict get $context header]
    append text ".param freq=[deck::number [expr {1.0 / $period}]]\n"
    append text [sine::clocks ""]
    append text "vvpwr vpwr 0 $::deck::vdd\nvvgnd vgnd 0 0\n"
    set pins [dict create]
    foreach pin [dict get $context inputs] {
        set net [string tolower $pin]
        set values [sine::pin_values $vectors $pin $vector_periods]
        lassign [dict get $context levels $pin] low high
        append text [sine::data_source vdata_$net data_$net $values $period]\n
        append text [sine::stated_driver b$net $net data_$net "" $low $high]\n
        dict set pins $pin $net
    }
    set index 0
    foreach load $loads {
        set nets [dict merge [dict create VPHI vphi VPHIB vphib VPWR vpwr VGND vgnd] $pins \
            [dict create [dict get $context output] y$index]]
        append text [deck::instance x$index $cell $ports $nets]\n
        append text "cload$index y$index 0 [deck::number $load]\n"
        incr index
    }
    append text $::deck::options\n

    append text ".control\n"
    set last [lindex $edges end 0]
    append text [deck::tran [expr {($last + 0.8) * $period}] [expr {$period / 500.0}] 2500]\n
    foreach name [names $edges [llength $loads]] {
        regexp {^\D+(\d+)_(\d+)$} $name -> at index
        append text "meas tran $name find v(y$index) at=[deck::number [sine::closing $period $at]]\n"
        append text "echo \"result p0 $name \$&$name\"\n"
    }
    append text ".endc\n.end\n"
    return $text
}

# Levels at the close of the E that moves Y, for each slew and load, the
# greatest fall and the least rise over the edges. Returns a dict slew ->
# load -> {fall rise fall_label rise_label}.
proc full_sine::levels {context slews loads walk} {
    set vectors [vectors [dict get $context cell] [dict get $context inputs] \
        [dict get $context function] $walk]
    set edges [edges $vectors [dict get $context function]]
    set jobs {}
    set points [dict create]
    set number 0
    foreach slew $slews {
        set name s$number
        lappend jobs [list $name [deck $context $slew $loads $vectors]]
        dict set points $name p0
        incr number
    }
    set results [sine::run $context $jobs $points [names $edges [llength $loads]]]

    set levels [dict create]
    set number 0
    foreach slew $slews {
        set values [dict get $results s$number p0]
        set index 0
        foreach load $loads {
            dict set levels $slew $load [worst $values $edges $index]
            incr index
        }
        incr number
    }
    return $levels
}

# Greatest fall and least rise of one load over the edges, with their labels
proc full_sine::worst {values edges index} {
    set falls {}
    set rises {}
    foreach edge $edges {
        lassign $edge period sense label
        lappend ${sense}s [list [dict get $values $sense${period}_$index] $label]
    }
    lassign [sine::greatest $falls] fall fall_label
    lassign [sine::least $rises] rise rise_label
    return [list $fall $rise $fall_label $rise_label]
}

# The simulated load that is the given one
proc full_sine::match {loads load} {
    foreach candidate $loads {
        if {abs($candidate - $load) <= 1e-19} {
            return $candidate
        }
    }
    error "full_sine: load $load was not simulated"
}

# A point passes when a falling Y is at or below the stated low and a rising
# Y at or above the stated high when P1 and N1 close
proc full_sine::passes {level low high} {
    lassign $level fall rise
    return [expr {$fall <= $low && $rise >= $high}]
}

# Largest load that passes at every slew, with every smaller load passing too
proc full_sine::largest_load {levels slews loads low high} {
    set largest 0.0
    foreach load $loads {
        foreach slew $slews {
            if {![passes [dict get $levels $slew $load] $low $high]} {
                return $largest
            }
        }
        set largest $load
    }
    return $largest
}

proc full_sine::main {arguments} {
    variable next_step
    set sweep [expr {"-sweep" in $arguments}]
    set walk [expr {"-walk" in $arguments}]
    set arguments [lsearch -all -inline -not -regexp $arguments {^-(sweep|walk)$}]
    set context [sine::cell_context full_sine $arguments]
    set low [dict get $context low]
    set high [dict get $context high]
    set grid_loads [characterise::loads [dict get $context max_capacitance]]
    set slews $::characterise::slews
    set next_load [expr {[dict get $context max_capacitance] + $next_step}]
    set loads [concat $grid_loads [list $next_load]]
    if {$sweep} {
        set loads [loads [dict get $context max_capacitance]]
    }
    set levels [levels $context $slews $loads $walk]

    set rises {}
    set falls {}
    foreach slew $slews {
        foreach load $grid_loads {
            lassign [dict get $levels $slew [match $loads $load]] fall rise fall_label rise_label
            set label "[deck::number [expr {$slew * 1e9}]] ns, [deck::number [expr {$load * 1e15}]] fF"
            lappend rises [list [expr {$rise - $high}] "$label, $rise_label"]
            lappend falls [list [expr {$low - $fall}] "$label, $fall_label"]
        }
    }
    set misses {}
    foreach slew $slews {
        lassign [dict get $levels $slew [match $loads $next_load]] fall rise
        lappend misses [list [expr {max($high - $rise, $fall - $low)}] \
            "[deck::number [expr {$slew * 1e9}]] ns"]
    }
    lassign [sine::greatest $misses] next_load_miss next_at
    puts "full_sine: at [deck::number [expr {$next_load * 1e15}]] fF the worst miss is at $next_at"

    lassign [sine::least $rises] high_margin high_at
    lassign [sine::least $falls] low_margin low_at
    puts "full_sine: least rise margin at $high_at, least fall margin at $low_at"
    sine::figure high_margin $high_margin
    sine::figure low_margin $low_margin
    sine::figure next_load_miss $next_load_miss
    if {$sweep} {
        sine::figure largest_load_ff [expr {[largest_load $levels $slews $loads $low $high] * 1e15}]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    sine::main full_sine {full_sine::main $argv}
}
