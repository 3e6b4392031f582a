#!/usr/bin/env tclsh
# Held levels of a cell under the kit's mismatch models: tclsh benches/mismatch.tcl -cell NAME -corner NAME -frequency HZ -load F ?-samples N? ?-seed N? ?-workers N? ?-out DIR?

source [file join [file dirname [info script]] swing.tcl]

namespace eval mismatch {
    variable samples 30
    variable seed 1
}

# Bench options, checked before any file is read. The rest go to
# sine::cell_context.
proc mismatch::options {arguments} {
    variable samples
    variable seed
    set options [dict create cell "" corner "" frequency "" load "" samples $samples seed $seed out ""]
    set rest {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments argument]
        set key [string range $argument 1 end]
        if {$argument ni {-cell -corner -frequency -load -samples -seed -workers -out}} {
            error "mismatch: unknown argument $argument"
        }
        if {[llength $arguments] == 0} {
            error "mismatch: $argument needs a value"
        }
        set arguments [lassign $arguments value]
        if {$argument in {-cell -corner -workers -out}} {
            lappend rest $argument $value
        }
        if {$key ne "workers"} {
            dict set options $key $value
        }
    }

    if {[dict get $options cell] eq ""} {
        error "mismatch: no cell; give -cell NAME"
    }
    if {[dict get $options corner] eq ""} {
        error "mismatch: no corner; give -corner NAME"
    }
    foreach {key unit} {frequency Hz load F} {
        set value [dict get $options $key]
        if {$value eq ""} {
            error "mismatch: no $key; give -$key [string toupper $unit]"
        }
        if {![string is double -strict $value] || $value <= 0} {
            error "mismatch: -$key $value is not a $key in $unit"
        }
    }
    set value [dict get $options samples]
    if {![string is integer -strict $value] || $value < 2} {
        error "mismatch: -samples $value is not a count of two or more"
    }
    set value [dict get $options seed]
    if {![string is integer -strict $value] || $value < 1} {
        error "mismatch: -seed $value is not a positive whole number"
    }
    dict set options rest $rest
    return $options
}

# Samples as {name seed} pairs, sample i on seed first + i
proc mismatch::samples {first count} {
    set samples {}
    for {set index 0} {$index < $count} {incr index} {
        lappend samples [list sample$index [expr {$first + $index}]]
    }
    return $samples
}

# Kit mismatch on, with a fixed seed. Without .option seed, ngspice 45
# seeds the agauss of the models anew for every run, and set rndseed in
# .spiceinit does not fix them. The draws follow the order of the devices in
# the deck, so a seed repeats a sample only in the same deck.
proc mismatch::header {header seed} {
    set count [regsub -all -line {^\.param MC_MM_SWITCH=0$} $header \
        ".param MC_MM_SWITCH=1\n.option seed=$seed" header]
    if {$count != 1} {
        error "mismatch: the deck header sets MC_MM_SWITCH=0 $count times, not once"
    }
    return $header
}

# The swing deck at one frequency and load, as the nominal job and one job
# for each sample
proc mismatch::jobs {context frequency load vectors samples} {
    set jobs [list [list nominal [swing::deck $context $frequency [list $load] $vectors]]]
    foreach sample $samples {
        lassign $sample name seed
        set drawn [dict replace $context header [header [dict get $context header] $seed]]
        lappend jobs [list $name [swing::deck $drawn $frequency [list $load] $vectors]]
    }
    return $jobs
}

# Least held high and greatest held low of one run, as {high low}.
# results: run name -> p0 -> measure -> value, as sine::run gives it.
proc mismatch::held_levels {results name held load} {
    if {![dict exists $results $name p0]} {
        error "mismatch: no result for $name"
    }
    dict for {measure value} [dict get $results $name p0] {
        if {![string is double -strict $value]} {
            error "mismatch: $name gives a garbled $measure '$value'"
        }
    }
    if {[catch {swing::envelope $results [list $name $name] [list $load] $held} envelope]} {
        error "mismatch: $name: $envelope"
    }
    lassign $envelope high low
    return [list [lindex $high 0] [lindex $low 0]]
}

# Statistics of a list of levels
proc mismatch::check_values {values least} {
    if {[llength $values] < $least} {
        error "mismatch: [llength $values] values, at least $least needed"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "mismatch: garbled value '$value'"
        }
    }
}

proc mismatch::mean {values} {
    check_values $values 1
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Sample standard deviation, over n - 1
proc mismatch::sigma {values} {
    check_values $values 2
    set mean [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

# Levels past a stated level: a low above it or a high below it. A level
# exactly at the stated one is inside.
proc mismatch::beyond {values level side} {
    check_values $values 0
    set count 0
    foreach value $values {
        switch -- $side {
            above {incr count [expr {$value > $level}]}
            below {incr count [expr {$value < $level}]}
            default {error "mismatch: side $side is not above or below"}
        }
    }
    return $count
}

# Every figure of the samples. levels: {name high low} for each sample.
proc mismatch::figures {levels low high} {
    set highs [lmap level $levels {lindex $level 1}]
    set lows [lmap level $levels {lindex $level 2}]
    return [dict create \
        high_mean [mean $highs] high_sigma [sigma $highs] \
        low_mean [mean $lows] low_sigma [sigma $lows] \
        least_high [sine::least [lmap level $levels {list [lindex $level 1] [lindex $level 0]}]] \
        greatest_low [sine::greatest [lmap level $levels {list [lindex $level 2] [lindex $level 0]}]] \
        highs_below [beyond $highs $high below] \
        lows_above [beyond $lows $low above]]
}

# The table of summary.txt, which the bench also prints
proc mismatch::summary {title samples levels nominal figures low high} {
    set seeds [dict create]
    foreach sample $samples {
        dict set seeds {*}$sample
    }
    set lines [list $title "" [format "%-14s %6s %10s %10s" run seed high low]]
    foreach level $levels {
        lassign $level name high_level low_level
        lappend lines [format "%-14s %6s %10.4f %10.4f" $name [dict get $seeds $name] $high_level $low_level]
    }
    lappend lines [format "%-14s %6s %10.4f %10.4f" nominal - {*}$nominal]
    lappend lines [format "%-14s %6s %10.4f %10.4f" mean "" \
        [dict get $figures high_mean] [dict get $figures low_mean]]
    lappend lines [format "%-14s %6s %10.4f %10.4f" sigma "" \
        [dict get $figures high_sigma] [dict get $figures low_sigma]]
    lassign [dict get $figures least_high] value name
    lappend lines "" [format "least high     %.4f V (%s)" $value $name]
    lassign [dict get $figures greatest_low] value name
    lappend lines [format "greatest low   %.4f V (%s)" $value $name]
    lappend lines [format "highs below %g V: %d of %d" $high [dict get $figures highs_below] [llength $levels]]
    lappend lines [format "lows above %g V: %d of %d" $low [dict get $figures lows_above] [llength $levels]]
    return [join $lines \n]\n
}

proc mismatch::main {arguments} {
    set options [options $arguments]
    set context [sine::cell_context mismatch [dict get $options rest]]
    set frequency [dict get $options frequency]
    set load [dict get $options load]
    set megahertz [deck::number [expr {$frequency / 1e6}]]
    set femtofarads [deck::number [expr {$load * 1e15}]]
    if {[dict get $options out] eq ""} {
        dict set context dir [file join [dict get $context dir] ${megahertz}MHz_${femtofarads}fF]
    }
    file mkdir [dict get $context dir]

    set function [dict get $context function]
    set vectors [swing::vectors [dict get $context inputs] $function]
    set held [swing::held_periods $vectors $function]
    set samples [samples [dict get $options seed] [dict get $options samples]]
    set jobs [jobs $context $frequency $load $vectors $samples]
    set points [dict create]
    foreach job $jobs {
        dict set points [lindex $job 0] p0
    }
    set results [sine::run $context $jobs $points [swing::names $held 1]]

    set nominal [held_levels $results nominal $held $load]
    set levels {}
    foreach sample $samples {
        set name [lindex $sample 0]
        lappend levels [list $name {*}[held_levels $results $name $held $load]]
    }
    set low [dict get $context low]
    set high [dict get $context high]
    set figures [figures $levels $low $high]

    set title "[dict get $context cell] at [dict get $context corner name], $megahertz MHz, $femtofarads fF,\
        [llength $samples] mismatch samples from seed [dict get $options seed]"
    set text [summary $title $samples $levels $nominal $figures $low $high]
    set chan [open [file join [dict get $context dir] summary.txt] w]
    puts -nonewline $chan $text
    close $chan
    puts -nonewline $text
    sine::figure least_high [lindex [dict get $figures least_high] 0]
    sine::figure greatest_low [lindex [dict get $figures greatest_low] 0]
    sine::figure high_sigma [dict get $figures high_sigma]
    sine::figure low_sigma [dict get $figures low_sigma]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    sine::main mismatch {mismatch::main $argv}
}
