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

test bench_swing-1.1 {the largest load is sorted between the fixed ones, the receiver last} -body {
    swing::loads 13e-15
} -result {1e-15 5e-15 13e-15 20e-15 receiver}

test bench_swing-1.2 {a largest load equal to a fixed one is kept once} -body {
    swing::loads 20e-15
} -result {1e-15 5e-15 20e-15 receiver}

test bench_swing-1.3 {loads are named by capacitance, the receiver by its cell} -body {
    lmap load {1e-15 7.5e-15 receiver} {swing::load_name $load}
} -result {{1 fF} {7.5 fF} {one zi_mq_inv_1}}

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

# Changes of vector out of a held one, as sorted {held next} vector names,
# from the second vector of a walk on
proc held_changes {vectors} {
    set pairs {}
    foreach held [lrange $vectors 1 end-1] next [lrange $vectors 2 end] {
        lappend pairs [list [deck::vector_name $held] [deck::vector_name $next]]
    }
    return [lsort -unique $pairs]
}

set every_change [lsort {{A0B0 A0B1} {A0B0 A1B0} {A0B0 A1B1} {A0B1 A0B0} {A0B1 A1B0} {A0B1 A1B1}
    {A1B0 A0B0} {A1B0 A0B1} {A1B0 A1B1} {A1B1 A0B0} {A1B1 A0B1} {A1B1 A1B0}}]

test bench_swing-4.2 {the NAND walk starts with both pins high and holds Y low three times} -body {
    set vectors [swing::vectors {A B} !(A&B)]
    set periods [swing::held_periods $vectors !(A&B)]
    list [llength $vectors] [lindex $vectors 0] [llength [lsearch -all -index 1 $periods 0]]
} -result {14 {A 1 B 1} 3}

test bench_swing-4.3 {every NAND vector is held and then left for every other one} -body {
    expr {[held_changes [swing::vectors {A B} !(A&B)]] eq $every_change}
} -result 1

test bench_swing-4.4 {a held NAND low is followed by both inputs falling} -body {
    expr {{A1B1 A0B0} in [held_changes [swing::vectors {A B} !(A&B)]]}
} -result 1

test bench_swing-4.5 {every XOR vector is held and then left for every other one} -body {
    set vectors [swing::vectors {A B} A^B]
    set periods [swing::held_periods $vectors A^B]
    list [expr {[held_changes $vectors] eq $every_change}] [llength $periods] \
        [llength [lsearch -all -index 1 $periods 1]]
} -result {1 13 6}

test bench_swing-4.6 {the drivers' data starts low} -body {
    sine::pin_values [lmap vector [swing::vectors {A B} !(A&B)] {sine::complement $vector}] A 2
} -result {0 0 1 1 1 1 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 0 0 0 0 1 1}

test bench_swing-4.7 {a function that never changes has no held values to walk for} -body {
    swing::vectors {A B} A|!A
} -returnCodes error -result {swing: Y of A|!A never changes}

test bench_swing-4.8 {a cell without input pins has nothing to walk} -body {
    swing::vectors {} 1
} -returnCodes error -result {swing: Y of 1 never changes}

test bench_swing-3.4 {the worst high on the receiver and the worst low on 1 fF} -body {
    set results [dict create \
        f4 [held {1.52 1.50 0.36 0.33} {1.47 1.41 0.31 0.30}] \
        f400 [held {1.55 1.54 0.40 0.30} {1.49 1.48 0.29 0.30}]]
    swing::envelope $results $runs {1e-15 receiver} $held
} -result {{1.41 {4 MHz, one zi_mq_inv_1}} {0.40 {400 MHz, 1 fF}}}

test bench_swing-3.5 {the worst high on 1 fF and the worst low on the receiver} -body {
    set results [dict create \
        f4 [held {1.41 1.50 0.31 0.30} {1.47 1.52 0.36 0.33}] \
        f400 [held {1.55 1.54 0.29 0.30} {1.49 1.48 0.30 0.40}]]
    swing::envelope $results $runs {1e-15 receiver} $held
} -result {{1.41 {4 MHz, 1 fF}} {0.40 {400 MHz, one zi_mq_inv_1}}}

# A context of the extracted inverter from the bench cases, without the kit
proc context {} {
    set netlist [file join $::root tests cases benches extracted zi_mq_inv_1.spice]
    return [dict create cell zi_mq_inv_1 inputs A output Y function !A netlist $netlist \
        driver_netlist $netlist corner [deck::corner sf_125C_1v80] header "* no models\n"]
}

test bench_swing-6.1 {the receiver takes Y on its input and 5 fF on its output} -body {
    set text [swing::deck [context] 4e6 {1e-15 receiver} [swing::vectors A !A]]
    list [regexp -all -line {^xdut\d .*$} $text] \
        [regexp -inline -line {^xreceive1 y1 r1 vphi vphib vpwr vgnd zi_mq_inv_1$} $text] \
        [regexp -inline -all -line {^cload\d .*$} $text] [regexp -all -line {v\(r1\)} $text]
} -result {2 {{xreceive1 y1 r1 vphi vphib vpwr vgnd zi_mq_inv_1}} {{cload0 y0 0 1e-15} {cload1 r1 0 5e-15}} 0}

test bench_swing-6.2 {a load that is neither a capacitance nor the receiver fails} -body {
    swing::deck [context] 4e6 {1e-15 wire} [swing::vectors A !A]
} -returnCodes error -match glob -result {*wire*}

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
