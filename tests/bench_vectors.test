# Vectors bench, without ngspice

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches vectors.tcl]
set cases [file join $root tests cases vectors]

proc read_case {name} {
    measure::read [file join $::cases $name.out] p0 {bit3 bit4 bit5 bit6 bit7 bit8}
}

# Runs a bench as signoff does and returns its exit status and the figures it printed
proc bench {script args} {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set status [catch {exec tclsh [file join $::root benches $script] {*}$args 2>@1} output]
    array set ::env $saved
    return [list $status [regexp -all -line {^\w+ = } $output]]
}

test bench_vectors-1.1 {a 1 held just under the stated high misses but is not wrong} -body {
    lassign [vectors::check {{1 1.129 a}} 0.65 1.13] errors least
    list $errors [expr {[lindex $least 0] < 0}]
} -result {0 1}

test bench_vectors-1.2 {a 1 held just over the stated high passes} -body {
    lassign [vectors::check {{1 1.131 a}} 0.65 1.13] errors least
    list $errors [expr {[lindex $least 0] > 0}]
} -result {0 1}

test bench_vectors-1.3 {a 0 held just over the stated low misses} -body {
    lassign [vectors::check {{0 0.651 a}} 0.65 1.13] errors least
    list $errors [expr {[lindex $least 0] < 0}]
} -result {0 1}

test bench_vectors-1.4 {a 0 held just under the stated low passes} -body {
    lassign [vectors::check {{0 0.649 a}} 0.65 1.13] errors least
    list $errors [expr {[lindex $least 0] > 0}]
} -result {0 1}

test bench_vectors-1.5 {a 1 held just under the middle of the swing is wrong} -body {
    lindex [vectors::check {{1 0.889 a} {1 0.891 b}} 0.65 1.13] 0
} -result 1

test bench_vectors-1.6 {a 0 held just over the middle of the swing is wrong} -body {
    lindex [vectors::check {{0 0.891 a} {0 0.889 b}} 0.65 1.13] 0
} -result 1

test bench_vectors-2.1 {the least margin is found when it comes last} -body {
    lassign [lindex [vectors::check {{1 1.50 a} {0 0.40 b} {1 1.20 c}} 0.65 1.13] 1] margin label
    list [format %.3f $margin] $label
} -result {0.070 c}

test bench_vectors-2.2 {the least margin is found when it comes first} -body {
    lassign [lindex [vectors::check {{1 1.20 c} {0 0.40 b} {1 1.50 a}} 0.65 1.13] 1] margin label
    list [format %.3f $margin] $label
} -result {0.070 c}

test bench_vectors-2.3 {a low can hold the least margin} -body {
    lindex [vectors::check {{1 1.50 a} {0 0.60 b}} 0.65 1.13] 1 1
} -result b

test bench_vectors-3.1 {no bits fail} -body {
    vectors::check {} 0.65 1.13
} -returnCodes error -result {vectors: no bits to check}

test bench_vectors-3.2 {a garbled expected value fails} -body {
    vectors::check {{2 1.5 a}} 0.65 1.13
} -returnCodes error -result {vectors: garbled bit {2 1.5 a}}

test bench_vectors-3.3 {a garbled level fails} -body {
    vectors::check {{1 {} a}} 0.65 1.13
} -returnCodes error -result {vectors: garbled bit {1 {} a}}

test bench_vectors-4.1 {the inverter takes A = 100 and checks two repeats} -body {
    lassign [vectors::plan [vectors::strings zi_mq_inv_1]] vectors first
    list [sine::pin_values $vectors A 1] $first
} -result {{1 0 0 1 0 0 1 0 0} 3}

test bench_vectors-4.2 {the XOR's expected bits come from its function} -body {
    lassign [vectors::plan [vectors::strings zi_mq_xor2_1]] vectors first
    join [lmap vector [lrange $vectors $first end] {deck::evaluate A^B $vector}] ""
} -result 010010

test bench_vectors-4.3 {the NAND's expected bits come from its function} -body {
    lassign [vectors::plan [vectors::strings zi_mq_nand2_1]] vectors first
    join [lmap vector [lrange $vectors $first end] {deck::evaluate !(A&B) $vector}] ""
} -result 011011

test bench_vectors-5.1 {every bit of an XOR run is read} -body {
    dict get [read_case xor2_good] p0
} -result {bit3 0.346402 bit4 1.60094 bit5 0.335536 bit6 0.34634 bit7 1.60094 bit8 0.335537}

test bench_vectors-5.2 {a run without one bit fails} -body {
    read_case xor2_missing
} -returnCodes error -match glob -result {measure: no value for bit7 at point p0 in *xor2_missing.out}

test bench_vectors-5.3 {a garbled level fails} -body {
    read_case xor2_garbled
} -returnCodes error -match glob -result {measure: garbled value '0.33.5536' for bit5*}

test bench_vectors-6.1 {a bench on a cell without a description exits non-zero and prints no figure} -body {
    bench vectors.tcl -cell zi_tap_1 -corner tt_027C_1v80
} -result {1 0}

test bench_vectors-6.2 {a bench without a cell exits non-zero and prints no figure} -body {
    list [bench swing.tcl -corner tt_027C_1v80] [bench full_sine.tcl -corner tt_027C_1v80] \
        [bench energy.tcl -corner tt_027C_1v80]
} -result {{1 0} {1 0} {1 0}}

test bench_vectors-6.3 {a bench at an unknown corner exits non-zero and prints no figure} -body {
    bench energy.tcl -cell zi_mq_inv_1 -corner nokit_027C_1v80
} -result {1 0}

cleanupTests
