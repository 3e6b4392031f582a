# Swing bench, without ngspice

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches swing.tcl]

# One run's measures, a {high3 high7 low5 low9} list for each load
proc held {args} {
    set values [dict create]
    set index 0
    foreach load $args {
        foreach name {high3 high7 low5 low9} value $load {
            dict set values ${name}_$index $value
        }
        incr index
    }
    return [dict create p0 $values]
}

set runs {f4 {4 MHz} f400 {400 MHz}}
set loads {5e-15 13e-15}
set held {{3 1} {5 0} {7 1} {9 0}}

test bench_swing-1.1 {the largest load is sorted between the fixed ones} -body {
    swing::loads 13e-15
} -result {5e-15 13e-15 20e-15}

test bench_swing-1.2 {a largest load equal to a fixed one is kept once} -body {
    swing::loads 20e-15
} -result {5e-15 20e-15}

test bench_swing-2.1 {each load has its held levels, high before low} -body {
    swing::names $held 2
} -result {high3_0 high7_0 low5_0 low9_0 high3_1 high7_1 low5_1 low9_1}

test bench_swing-3.1 {the worst high in the first run and the worst low in the second} -body {
    set results [dict create \
        f4 [held {1.52 1.50 0.31 0.30} {1.47 1.41 0.36 0.33}] \
        f400 [held {1.55 1.54 0.29 0.30} {1.49 1.48 0.35 0.40}]]
    swing::envelope $results $runs $loads $held
} -result {{1.41 {4 MHz, 13 fF}} {0.40 {400 MHz, 13 fF}}}

test bench_swing-3.2 {the worst high in the second run and the worst low in the first} -body {
    set results [dict create \
        f4 [held {1.55 1.54 0.29 0.30} {1.49 1.48 0.40 0.35}] \
        f400 [held {1.41 1.50 0.31 0.30} {1.47 1.52 0.36 0.33}]]
    swing::envelope $results $runs $loads $held
} -result {{1.41 {400 MHz, 5 fF}} {0.40 {4 MHz, 13 fF}}}

test bench_swing-3.3 {a run without a held level fails} -body {
    set results [dict create \
        f4 [held {1.52 1.50 0.31 0.30} {1.47 1.41 0.36 0.33}] \
        f400 [held {1.55 1.54 0.29 0.30}]]
    swing::envelope $results $runs $loads $held
} -returnCodes error -match glob -result {*high3_1*}

test bench_swing-4.1 {the inverter's walk runs twice, so each value is held twice} -body {
    set vectors [swing::vectors A !A]
    list $vectors [swing::held_periods $vectors !A]
} -result {{{A 1} {A 0} {A 1} {A 0} {A 1}} {{3 1} {5 0} {7 1} {9 0}}}

test bench_swing-4.2 {the NAND walk runs once and starts with both pins high} -body {
    set vectors [swing::vectors {A B} !(A&B)]
    list [llength $vectors] [lindex $vectors 0] [swing::held_periods $vectors !(A&B)]
} -result {7 {A 1 B 1} {{3 1} {5 0} {7 1} {9 0} {11 1} {13 0}}}

test bench_swing-4.3 {the XOR walk holds each value four times} -body {
    set held [swing::held_periods [swing::vectors {A B} A^B] A^B]
    list [llength $held] [llength [lsearch -all -index 1 $held 1]]
} -result {8 4}

test bench_swing-4.4 {the drivers' data starts low} -body {
    sine::pin_values [lmap vector [swing::vectors {A B} !(A&B)] {sine::complement $vector}] A 2
} -result {0 0 1 1 0 0 1 1 0 0 0 0 0 0}

# NAND held levels of one load, in the order of its held periods
proc nand {levels} {
    set values [dict create]
    foreach pair [lrange {{3 1} {5 0} {7 1} {9 0} {11 1} {13 0}} 0 [llength $levels]-1] level $levels {
        lassign $pair at value
        dict set values [expr {$value ? "high" : "low"}]${at}_0 $level
    }
    return [dict create p0 $values]
}

set nand_held {{3 1} {5 0} {7 1} {9 0} {11 1} {13 0}}

test bench_swing-5.1 {the worst NAND high late in the walk and the worst low early} -body {
    set results [dict create \
        f4 [nand {1.50 0.31 1.49 0.30 1.42 0.29}] \
        f400 [nand {1.55 0.38 1.54 0.30 1.55 0.29}]]
    swing::envelope $results $runs {5e-15} $nand_held
} -result {{1.42 {4 MHz, 5 fF}} {0.38 {400 MHz, 5 fF}}}

test bench_swing-5.2 {the worst NAND high early in the walk and the worst low late} -body {
    set results [dict create \
        f4 [nand {1.55 0.30 1.54 0.30 1.55 0.38}] \
        f400 [nand {1.42 0.31 1.49 0.30 1.50 0.29}]]
    swing::envelope $results $runs {5e-15} $nand_held
} -result {{1.42 {400 MHz, 5 fF}} {0.38 {4 MHz, 5 fF}}}

test bench_swing-5.3 {a NAND run without its last held low fails} -body {
    set results [dict create \
        f4 [nand {1.50 0.31 1.49 0.30 1.42 0.29}] \
        f400 [nand {1.55 0.38 1.54 0.30 1.55}]]
    swing::envelope $results $runs {5e-15} $nand_held
} -returnCodes error -match glob -result {*low13_0*}

cleanupTests
