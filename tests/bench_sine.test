# Shared parts of the sine benches, without ngspice

package require tcltest 2.5
namespace import ::tcltest::*

set this [file normalize [info script]]
set root [file dirname [file dirname $this]]
source [file join $root benches sine.tcl]
set cases [file join $root tests cases benches]

# Signoff environment
set signoff_names {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_PROCESS SIGNOFF_TEMP SIGNOFF_VDD SIGNOFF_CORNER}

proc save_environment {} {
    set ::saved [dict create]
    foreach name $::signoff_names {
        if {[info exists ::env($name)]} {
            dict set ::saved $name $::env($name)
        }
        unset -nocomplain ::env($name)
    }
}

proc restore_environment {} {
    foreach name $::signoff_names {
        unset -nocomplain ::env($name)
    }
    dict for {name value} $::saved {
        set ::env($name) $value
    }
}

# The context only checks that the header and netlist exist, so this file
# stands in for both. The run folder already exists, so nothing is created.
proc signoff {vdd} {
    array set ::env [list SIGNOFF_HEADER $::this SIGNOFF_NETLIST $::this SIGNOFF_DIR $::cases \
        SIGNOFF_PROCESS tt SIGNOFF_TEMP 27 SIGNOFF_VDD $vdd SIGNOFF_CORNER tt_027C_1v80]
}

test bench_sine-1.1 {the least is found when it comes last} -body {
    sine::least {{1.2 a} {1.1 b}}
} -result {1.1 b}

test bench_sine-1.2 {the least is found when it comes first} -body {
    sine::least {{1.1 b} {1.2 a}}
} -result {1.1 b}

test bench_sine-1.3 {the greatest is found when it comes first} -body {
    sine::greatest {{1.2 a} {1.1 b}}
} -result {1.2 a}

test bench_sine-1.4 {the greatest is found when it comes last} -body {
    sine::greatest {{1.1 b} {1.2 a}}
} -result {1.2 a}

test bench_sine-1.5 {no values give no least} -body {
    sine::least {}
} -returnCodes error -result {sine: no values to pick the least from}

test bench_sine-1.6 {no values give no greatest} -body {
    sine::greatest {}
} -returnCodes error -result {sine: no values to pick the greatest from}

test bench_sine-2.1 {a rise in the third period changes at its trough} -body {
    sine::data_source vdata data {0 0 1} 5e-9
} -result {vdata data 0 pwl(0 0.0 9.875e-09 0.0 1.0125e-08 1.8)}

test bench_sine-2.2 {a fall swings from the full rail} -body {
    sine::data_source vdata data {1 0} 5e-9
} -result {vdata data 0 pwl(0 1.8 4.875e-09 1.8 5.125e-09 0.0)}

test bench_sine-2.3 {held data gives a flat source} -body {
    sine::data_source vdata data {1 1 1} 5e-9
} -result {vdata data 0 pwl(0 1.8)}

test bench_sine-3.1 {a figure is printed as signoff reads it} -body {
    sine::figure high_margin 0.0412345678
} -output "high_margin = 0.0412346\n"

test bench_sine-4.1 {an unknown argument fails} -setup save_environment -body {
    sine::context swing {-fast}
} -cleanup restore_environment -returnCodes error -result {swing: unknown argument -fast}

test bench_sine-4.2 {outside signoff a corner must be given} -setup save_environment -body {
    sine::context swing {}
} -cleanup restore_environment -returnCodes error -result {swing: no corner; give -corner NAME outside signoff}

test bench_sine-4.3 {signoff without its run folder fails} -setup save_environment -body {
    signoff 1.8
    unset ::env(SIGNOFF_DIR)
    sine::context swing {}
} -cleanup restore_environment -returnCodes error -result {swing: SIGNOFF_DIR is not set}

test bench_sine-4.4 {a corner off the decks' supply fails} -setup save_environment -body {
    signoff 1.6
    sine::context swing {}
} -cleanup restore_environment -returnCodes error -result {swing: corner tt_027C_1v80 is not at the 1.8 V that the decks drive}

test bench_sine-4.5 {signoff gives the stated swing and the largest load} -setup save_environment -body {
    signoff 1.8
    set context [sine::context swing {}]
    list [dict get $context corner name] [dict get $context low] [dict get $context high] \
        [dict get $context max_capacitance]
} -cleanup restore_environment -result {tt_027C_1v80 0.65 1.13 13e-15}

cleanupTests
