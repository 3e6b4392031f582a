# Full-sine bench, without ngspice

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches full_sine.tcl]

# How often a load is in a list, to a hundredth of an aF
proc occurrences {loads load} {
    set count 0
    foreach candidate $loads {
        if {abs($candidate - $load) <= 1e-20} {
            incr count
        }
    }
    return $count
}

# Levels {fall rise} by slew and load, every load passing but the ones given
proc levels {slews loads failing} {
    set levels [dict create]
    foreach slew $slews {
        foreach load $loads {
            dict set levels $slew $load {0.30 1.50}
        }
    }
    foreach {slew load} $failing {
        dict set levels $slew $load {0.30 1.10}
    }
    return $levels
}

set slews {0.74e-9 73.8e-9}
set loads {1e-15 2e-15 3e-15 4e-15}

test bench_full_sine-1.1 {a rise just under the stated high fails} -body {
    full_sine::passes {0.30 1.129} 0.65 1.13
} -result 0

test bench_full_sine-1.2 {a rise just over the stated high passes} -body {
    full_sine::passes {0.30 1.131} 0.65 1.13
} -result 1

test bench_full_sine-1.3 {a fall just over the stated low fails} -body {
    full_sine::passes {0.651 1.50} 0.65 1.13
} -result 0

test bench_full_sine-1.4 {a fall just under the stated low passes} -body {
    full_sine::passes {0.649 1.50} 0.65 1.13
} -result 1

test bench_full_sine-1.5 {levels exactly at the stated swing pass} -body {
    full_sine::passes {0.65 1.13} 0.65 1.13
} -result 1

test bench_full_sine-2.1 {the grid loads are in the sweep once each} -body {
    set swept [full_sine::loads 13e-15]
    lmap load {1e-15 3.25e-15 6.5e-15 9.75e-15 13e-15} {occurrences $swept $load}
} -result {1 1 1 1 1}

test bench_full_sine-2.2 {the sweep runs from 0.5 to 40 fF in 0.5 fF steps} -body {
    set swept [full_sine::loads 13e-15]
    set missing {}
    for {set step 1} {$step <= 80} {incr step} {
        if {[occurrences $swept [expr {$step * 0.5e-15}]] != 1} {
            lappend missing $step
        }
    }
    list [llength $swept] $missing
} -result {82 {}}

test bench_full_sine-2.3 {the sweep is in rising order} -body {
    set swept [full_sine::loads 13e-15]
    expr {$swept eq [lsort -real $swept]}
} -result 1

test bench_full_sine-3.1 {every load passing gives the last} -body {
    full_sine::largest_load [levels $slews $loads {}] $slews $loads 0.65 1.13
} -result 4e-15

test bench_full_sine-3.2 {a failing load in the middle ends the sweep} -body {
    set levels [levels $slews $loads {73.8e-9 3e-15}]
    full_sine::largest_load $levels $slews $loads 0.65 1.13
} -result 2e-15

test bench_full_sine-3.3 {a failure at one slew is enough} -body {
    set levels [levels $slews $loads {0.74e-9 2e-15}]
    full_sine::largest_load $levels $slews $loads 0.65 1.13
} -result 1e-15

test bench_full_sine-3.4 {a failing first load gives none} -body {
    set levels [levels $slews $loads {0.74e-9 1e-15}]
    full_sine::largest_load $levels $slews $loads 0.65 1.13
} -result 0.0

test bench_full_sine-4.1 {a simulated load is found within rounding} -body {
    full_sine::match {1e-15 13e-15 1.4e-14} [expr {13e-15 + 1e-15}]
} -result 1.4e-14

test bench_full_sine-4.2 {a load that was not simulated fails} -body {
    full_sine::match {1e-15 13e-15} 14e-15
} -returnCodes error -match glob -result {*was not simulated}

cleanupTests
