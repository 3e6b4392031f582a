# Energy bench against the kit's inverter, without ngspice

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches energy.tcl]
set cases [file join $root tests cases energy]

# the inverter's plan, whose held levels the cases give
set plan [energy::plan [energy::pattern zi_mq_inv_1]]
set held [energy::held_periods $plan !A]

proc read_case {name} {
    measure::read [file join $::cases $name.out] p0 [energy::names $::held]
}

test bench_energy-1.1 {a high held just under the stated high misses} -body {
    expr {[energy::margin 1.159 0.3 0.62 1.16] < 0}
} -result 1

test bench_energy-1.2 {a high held just over the stated high passes} -body {
    expr {[energy::margin 1.161 0.3 0.62 1.16] > 0}
} -result 1

test bench_energy-1.3 {a low held just over the stated low misses} -body {
    expr {[energy::margin 1.5 0.621 0.62 1.16] < 0}
} -result 1

test bench_energy-1.4 {a low held just under the stated low passes} -body {
    expr {[energy::margin 1.5 0.619 0.62 1.16] > 0}
} -result 1

test bench_energy-1.5 {the margin is the nearer of the two limits} -body {
    format %.3f [energy::margin 1.30 0.40 0.62 1.16]
} -result 0.140

test bench_energy-2.1 {held levels give the least high and the greatest low} -body {
    energy::held_levels {{0 0.33} {1 1.58} {0 0.41} {1 1.52}}
} -result {1.52 0.41}

test bench_energy-2.2 {held levels without a high fail} -body {
    energy::held_levels {{0 0.33} {0 0.41}}
} -returnCodes error -match glob -result {sine: no values*}

test bench_energy-3.1 {the worst point is found when it comes last} -body {
    energy::worst {d1 0.11 d50 0.28 c100 -0.04}
} -result {c100 -0.04}

test bench_energy-3.2 {the worst point is found when it comes first} -body {
    energy::worst {c100 -0.04 d50 0.28 d1 0.11}
} -result {c100 -0.04}

test bench_energy-3.3 {the worst of two positive margins is the smaller} -body {
    list [energy::worst {d2 0.13 d1 0.11}] [energy::worst {d1 0.11 d2 0.13}]
} -result {{d1 0.11} {d1 0.11}}

test bench_energy-4.1 {two cycles of energy give fJ per cycle} -body {
    format %.4f [energy::per_cycle 9.82046e-14 2]
} -result 49.1023

test bench_energy-4.2 {no whole cycle fails} -body {
    energy::per_cycle 9.82046e-14 0
} -returnCodes error -result {energy: no whole data cycle to divide by}

test bench_energy-4.3 {a kit energy that is not positive gives no ratio} -body {
    energy::ratio 49.1 0.0
} -returnCodes error -match glob -result {energy: the kit cell draws 0.0 fJ*}

test bench_energy-5.1 {the H after each value's second E is measured} -body {
    list $held [energy::names $held]
} -result {{{5 0} {7 1} {9 0} {11 1}} {mq kit held5 held7 held9 held11}}

test bench_energy-6.1 {every measure of a run is read} -body {
    dict get [read_case good] p0
} -result {mq 9.82046E-14 kit 1.43014E-13 held5 0.336673 held7 1.58353 held9 0.336723 held11 1.58352}

test bench_energy-6.2 {a missing held level fails} -body {
    read_case missing
} -returnCodes error -match glob -result {measure: no value for held9 at point p0 in *missing.out}

test bench_energy-6.3 {a garbled energy line fails} -body {
    read_case garbled
} -returnCodes error -match glob -result {measure: garbled result line 6 of *garbled.out*}

test bench_energy-6.4 {an energy that ngspice could not take fails} -body {
    read_case failed
} -returnCodes error -match glob -result {measure: mq failed at point p0*}

test bench_energy-6.5 {a run without an output file fails} -body {
    read_case no_such_run
} -returnCodes error -match glob -result {measure: no output file *no_such_run.out}

cleanupTests
