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

test bench_full_sine-5.1 {the inverter's states give its one fall and one rise} -body {
    set vectors [full_sine::vectors zi_mq_inv_1 A !A 0]
    list $vectors [full_sine::edges $vectors !A]
} -result {{{A 0} {A 1} {A 0}} {{2 fall {A0 to A1}} {4 rise {A1 to A0}}}}

test bench_full_sine-5.2 {the NAND falls through the stack and rises through one pfet} -body {
    full_sine::edges [full_sine::vectors zi_mq_nand2_1 {A B} !(A&B) 0] !(A&B)
} -result {{2 fall {A1B0 to A1B1}} {4 rise {A1B1 to A1B0}}}

test bench_full_sine-5.3 {a change that leaves the XOR output alone is not measured} -body {
    full_sine::edges [full_sine::vectors zi_mq_xor2_1 {A B} A^B 0] A^B
} -result {{2 fall {A0B1 to A0B0}} {6 rise {A1B1 to A1B0}}}

test bench_full_sine-5.4 {the walk measures every change of vector that moves Y} -body {
    set edges [full_sine::edges [full_sine::vectors zi_mq_xor2_1 {A B} A^B 1] A^B]
    list [llength $edges] [lindex $edges 0] [lindex $edges end]
} -result {8 {2 rise {A0B0 to A0B1}} {16 fall {A1B0 to A0B0}}}

test bench_full_sine-5.5 {a cell without slowest states fails} -body {
    full_sine::vectors zi_tap_1 A !A 0
} -returnCodes error -result {full_sine: no slowest input states for zi_tap_1; find them with -walk}

test bench_full_sine-5.6 {slowest states that never rise fail} -setup {
    set saved $::full_sine::slowest
    dict set ::full_sine::slowest zi_mq_nand2_1 {{A 0 B 0} {A 1 B 1} {A 1 B 1}}
} -body {
    full_sine::vectors zi_mq_nand2_1 {A B} !(A&B) 0
} -cleanup {
    set ::full_sine::slowest $saved
} -returnCodes error -result {full_sine: the slowest states of zi_mq_nand2_1 do not move Y both ways}

test bench_full_sine-5.7 {slowest states without every input fail} -setup {
    set saved $::full_sine::slowest
    dict set ::full_sine::slowest zi_mq_nand2_1 {{A 0} {A 1} {A 0}}
} -body {
    full_sine::vectors zi_mq_nand2_1 {A B} !(A&B) 0
} -cleanup {
    set ::full_sine::slowest $saved
} -returnCodes error -match glob -result {full_sine: slowest state {A 0} of zi_mq_nand2_1 does not give every input*}

set edges {{2 fall {A0B1 to A0B0}} {4 rise {A0B0 to A1B0}} {6 fall {A1B0 to A0B0}} {8 rise {A1B1 to A1B0}}}

test bench_full_sine-6.1 {the greatest fall and least rise when they come last} -body {
    full_sine::worst {fall2_0 0.30 rise4_0 1.50 fall6_0 0.41 rise8_0 1.22} $edges 0
} -result {0.41 1.22 {A1B0 to A0B0} {A1B1 to A1B0}}

test bench_full_sine-6.2 {the greatest fall and least rise when they come first} -body {
    full_sine::worst {fall2_0 0.41 rise4_0 1.22 fall6_0 0.30 rise8_0 1.50} $edges 0
} -result {0.41 1.22 {A0B1 to A0B0} {A0B0 to A1B0}}

test bench_full_sine-6.3 {a load without one of its edges fails} -body {
    full_sine::worst {fall2_0 0.41 rise4_0 1.22 fall6_0 0.30} $edges 0
} -returnCodes error -match glob -result {*rise8_0*}

test bench_full_sine-6.4 {every edge of every load is measured} -body {
    full_sine::names [lrange $edges 0 1] 2
} -result {fall2_0 rise4_0 fall2_1 rise4_1}

cleanupTests
