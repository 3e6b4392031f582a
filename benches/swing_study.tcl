#!/usr/bin/env tclsh
# Held levels of zi_mq_inv_1 over the fifteen corners, run as tclsh benches/swing_study.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root char queue.tcl]
source [file join $root char decks.tcl]
set deck [file join $root benches swing_study.sp]
set build [file join $root build swing_study]

if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "swing_study: PDK_ROOT is not set"
    exit 2
}

set processes {tt ff ss sf fs}
set temperatures {-40 27 125}
set frequencies {4e6 200e6 400e6}
set loads {5e-15 20e-15}
set ci_corners {{tt 27} {ss -40} {tt 125}}
set measures {high_early high_late low_early low_late high_one low_one peak_high peak_low}

# The deck names the cell netlist relative to the repository root, and ngspice
# searches NGSPICE_INPUT_DIR for include files it cannot find otherwise.
set ::env(NGSPICE_INPUT_DIR) $root

proc temperature_name {temperature} {
    return [string map {- m} $temperature]C
}

proc run_name {process temperature frequency load} {
    set mhz [expr {round($frequency / 1e6)}]
    set femto [expr {round($load / 1e-15)}]
    return ${process}_[temperature_name $temperature]_${mhz}MHz_${femto}fF
}

# The model files of the deck header in char/decks.tcl
proc write_run_folder {dir process temperature frequency load} {
    runqueue::prepare $dir

    set out [open [file join $dir conditions.spice] w]
    puts $out "* $process, $temperature C"
    puts $out ".param mc_mm_switch=0"
    puts $out ".param mc_pr_switch=0"
    puts $out ".param corner_factor=1"
    puts $out ".param process_mc_factor=1"
    puts $out ".param mismatch_factor=1"
    foreach path [deck::model_paths $process] {
        puts $out ".include $path"
    }
    puts $out ".temp $temperature"
    puts $out ".param freq=$frequency"
    puts $out ".param cload=$load"
    close $out
}

# runs
set queue {}
foreach process $processes {
    foreach temperature $temperatures {
        foreach frequency $frequencies {
            foreach load $loads {
                set name [run_name $process $temperature $frequency $load]
                set dir [file join $build $name]
                write_run_folder $dir $process $temperature $frequency $load
                lappend queue [list $name $dir $deck]
            }
        }
    }
}
set outcome [runqueue::run $queue]

set failures {}
dict for {name run} $outcome {
    lassign $run status log
    if {$status ne "ok"} {
        lappend failures "$name: $status"
        continue
    }
    set chan [open $log r]
    set text [read $chan]
    close $chan
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)} $line -> key value]
                && $key in $measures && [string is double -strict $value]} {
            dict set values $key $value
        }
    }
    set missing {}
    foreach key $measures {
        if {![dict exists $values $key]} {
            lappend missing $key
        }
    }
    if {[llength $missing] > 0} {
        lappend failures "$name: no value for [join $missing {, }]"
    } else {
        set result($name) $values
    }
}

# results
proc held {values} {
    set high [expr {min([dict get $values high_early], [dict get $values high_late])}]
    set low [expr {max([dict get $values low_early], [dict get $values low_late])}]
    set settle [expr {max(abs([dict get $values high_early] - [dict get $values high_late]),
                          abs([dict get $values low_early] - [dict get $values low_late]))}]
    return [list $high $low $settle]
}

set format "%-4s %5s %5s %4s  %6s %6s  %6s %6s  %6s %6s  %6s"
puts [format $format corner temp MHz fF high low high1 low1 peak_h peak_l settle]
foreach process $processes {
    foreach temperature $temperatures {
        foreach frequency $frequencies {
            foreach load $loads {
                set name [run_name $process $temperature $frequency $load]
                if {![info exists result($name)]} {
                    puts [format "%-4s %5s %5s %4s  %s" $process $temperature \
                        [expr {round($frequency / 1e6)}] [expr {round($load / 1e-15)}] failed]
                    continue
                }
                set values $result($name)
                lassign [held $values] high low settle
                set held_level($name) [list $high $low]
                puts [format "%-4s %5s %5d %4d  %6.3f %6.3f  %6.3f %6.3f  %6.3f %6.3f  %6.3f" \
                    $process $temperature [expr {round($frequency / 1e6)}] \
                    [expr {round($load / 1e-15)}] $high $low \
                    [dict get $values high_one] [dict get $values low_one] \
                    [dict get $values peak_high] [dict get $values peak_low] $settle]
            }
        }
    }
}

# envelopes
proc envelope {names} {
    global held_level
    set high {}
    set low {}
    foreach name $names {
        if {![info exists held_level($name)]} {
            continue
        }
        lassign $held_level($name) level_high level_low
        if {$high eq "" || $level_high < [lindex $high 0]} {
            set high [list $level_high $name]
        }
        if {$low eq "" || $level_low > [lindex $low 0]} {
            set low [list $level_low $name]
        }
    }
    return [list $high $low]
}

puts ""
foreach load $loads {
    set femto [expr {round($load / 1e-15)}]
    set ci_names {}
    set all_names {}
    foreach process $processes {
        foreach temperature $temperatures {
            foreach frequency $frequencies {
                set name [run_name $process $temperature $frequency $load]
                lappend all_names $name
                if {[list $process $temperature] in $ci_corners} {
                    lappend ci_names $name
                }
            }
        }
    }
    lassign [envelope $ci_names] ci_high ci_low
    lassign [envelope $all_names] all_high all_low
    if {$ci_high eq "" || $all_high eq ""} {
        puts [format "%2d fF  no envelope, runs failed" $femto]
        continue
    }
    puts [format "%2d fF  CI envelope        high %.3f (%s)  low %.3f (%s)" $femto \
        {*}$ci_high {*}$ci_low]
    puts [format "%2d fF  fifteen corners    high %.3f (%s)  low %.3f (%s)" $femto \
        {*}$all_high {*}$all_low]

    set outside {}
    foreach name $all_names {
        if {$name in $ci_names || ![info exists held_level($name)]} {
            continue
        }
        lassign $held_level($name) high low
        if {$high < [lindex $ci_high 0] || $low > [lindex $ci_low 0]} {
            lappend outside $name
        }
    }
    puts [format "%2d fF  outside the CI envelope: %d runs" $femto [llength $outside]]
    foreach name $outside {
        lassign $held_level($name) high low
        puts [format "       %-24s high %.3f  low %.3f" $name $high $low]
    }
}

if {[llength $failures] > 0} {
    puts stderr ""
    foreach failure $failures {
        puts stderr "swing_study: $failure"
    }
    exit 1
}
