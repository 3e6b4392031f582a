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

# the NAND's plan on the paper's strings
set nand_plan [energy::plan [energy::pattern zi_mq_nand2_1]]
set nand_held [energy::held_periods $nand_plan !(A&B)]

proc read_nand {name} {
    measure::read [file join $::cases $name.out] p0 [energy::names $::nand_held]
}

test bench_energy-7.1 {an alternating bit pair warms up for a cycle and measures two} -body {
    energy::span 2
} -result {2 4 2}

test bench_energy-7.2 {a three-bit string warms up one repeat and measures two, three cycles} -body {
    energy::span 3
} -result {3 6 3}

test bench_energy-7.3 {a one-bit pattern still measures two whole cycles} -body {
    energy::span 1
} -result {2 4 2}

test bench_energy-7.4 {a pattern without bits fails} -body {
    energy::span 0
} -returnCodes error -result {energy: a pattern needs at least one bit}

test bench_energy-7.5 {the NAND runs the paper's strings, one bit after the measured span} -body {
    list [dict get $nand_plan first] [dict get $nand_plan bits] [dict get $nand_plan cycles] \
        [sine::pin_values [dict get $nand_plan vectors] A 1] [sine::pin_values [dict get $nand_plan vectors] B 1]
} -result {3 6 3 {1 0 0 1 0 0 1 0 0 1} {1 1 0 1 1 0 1 1 0 1}}

test bench_energy-7.6 {each measured bit of the NAND has its held level from the function} -body {
    set nand_held
} -result {{7 0} {9 1} {11 1} {13 0} {15 1} {17 1}}

test bench_energy-7.7 {the XOR's held levels follow A ^ B} -body {
    lmap pair [energy::held_periods [energy::plan [energy::pattern zi_mq_xor2_1]] A^B] {lindex $pair 1}
} -result {0 1 0 0 1 0}

test bench_energy-7.8 {a cell with neither a pattern nor strings fails} -body {
    energy::pattern zi_tap_1
} -returnCodes error -result {sine: the paper gives no input strings for zi_tap_1}

test bench_energy-8.1 {the paper's NAND ratio itself gives one} -body {
    lassign [energy::against_paper zi_mq_nand2_1 [expr {7.2 / 11.26}]] expected share
    list [format %.4f $expected] [format %.6f $share]
} -result {0.6394 1.000000}

test bench_energy-8.2 {a NAND ratio just over the paper's misses} -body {
    expr {[lindex [energy::against_paper zi_mq_nand2_1 0.6395] 1] > 1}
} -result 1

test bench_energy-8.3 {a NAND ratio just under the paper's passes} -body {
    expr {[lindex [energy::against_paper zi_mq_nand2_1 0.6393] 1] < 1}
} -result 1

test bench_energy-8.4 {the XOR is held to its own row of the table} -body {
    format %.4f [lindex [energy::against_paper zi_mq_xor2_1 0.6552] 0]
} -result 0.6177

test bench_energy-8.5 {a cell that the paper does not compare fails} -body {
    energy::against_paper zi_mq_inv_1 0.68
} -returnCodes error -result {energy: the paper gives no energies for zi_mq_inv_1}

test bench_energy-9.1 {every measure of a NAND run is read} -body {
    dict get [read_nand nand2_good] p0
} -result {mq 1.05385E-13 kit 1.48427E-13 held7 0.309041 held9 1.59187 held11 1.55705 held13 0.309039 held15 1.59186 held17 1.55705}

test bench_energy-9.2 {a NAND run without one held level fails} -body {
    read_nand nand2_missing
} -returnCodes error -match glob -result {measure: no value for held13 at point p0 in *nand2_missing.out}

test bench_energy-9.3 {a held level that ngspice could not take fails} -body {
    read_nand nand2_failed
} -returnCodes error -match glob -result {measure: held15 failed at point p0*}

test bench_energy-9.4 {the NAND's held levels give its margin} -body {
    set values [dict get [read_nand nand2_good] p0]
    set levels [lmap pair $nand_held {list [lindex $pair 1] [dict get $values held[lindex $pair 0]]}]
    lassign [energy::held_levels $levels] high low
    format %.4f [energy::margin $high $low 0.65 1.13]
} -result 0.3410

cleanupTests
