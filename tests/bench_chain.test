# Chain bench, without ngspice

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches chain.tcl]

test bench_chain-1.1 {a rising input settles every stage} -body {
    chain::depth {0.30 1.50 0.30 1.50} 1 0.65 1.13
} -result 4

test bench_chain-1.2 {a falling input settles every stage} -body {
    chain::depth {1.50 0.30 1.50 0.30} 0 0.65 1.13
} -result 4

test bench_chain-1.3 {after a rise the first stage must be low} -body {
    chain::depth {1.50 0.30 1.50 0.30} 1 0.65 1.13
} -result 0

test bench_chain-1.4 {after a fall the first stage must be high} -body {
    chain::depth {0.30 1.50 0.30 1.50} 0 0.65 1.13
} -result 0

test bench_chain-2.1 {a high just under the stated high ends the count} -body {
    chain::depth {0.30 1.129 0.30 1.50} 1 0.65 1.13
} -result 1

test bench_chain-2.2 {a high just over the stated high counts} -body {
    chain::depth {0.30 1.131 0.30 1.50} 1 0.65 1.13
} -result 4

test bench_chain-2.3 {a low just over the stated low ends the count} -body {
    chain::depth {1.50 0.651 1.50 0.30} 0 0.65 1.13
} -result 1

test bench_chain-2.4 {a low just under the stated low counts} -body {
    chain::depth {1.50 0.649 1.50 0.30} 0 0.65 1.13
} -result 4

test bench_chain-2.5 {a stage that misses ends the count even if later ones settle} -body {
    chain::depth {0.30 1.50 0.90 1.50} 1 0.65 1.13
} -result 2

cleanupTests
