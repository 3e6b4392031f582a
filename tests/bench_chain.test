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

test bench_chain-3.1 {after a non-inverting lead the first stage follows the input} -body {
    list [chain::depth {1.50 0.30 1.50 0.30} 1 0.65 1.13 0] [chain::depth {0.30 1.50 0.30 1.50} 1 0.65 1.13 0]
} -result {4 0}

test bench_chain-3.2 {an inverting lead counts as the chain's first stage} -body {
    chain::depth {0.30 1.129 0.30 1.50} 1 0.65 1.13 1
} -result 1

# lead paths as {frequency pin side edge depth levels}
set lead_paths {
    {4e8 A {B 1} rise 2 {}} {4e8 A {B 1} fall 1 {}} {2e8 A {B 1} fall 0 {}} {4e8 B {A 1} rise 3 {}}
}

test bench_chain-4.1 {the least depth at a frequency, in either order} -body {
    list [chain::least_depth $lead_paths 4e8] [chain::least_depth [lreverse $lead_paths] 4e8]
} -result {1 1}

test bench_chain-4.2 {paths at another frequency are left out} -body {
    chain::least_depth $lead_paths 2e8
} -result 0

test bench_chain-4.3 {no path at the frequency fails} -body {
    chain::least_depth $lead_paths 1e8
} -returnCodes error -result {chain: no lead path at 100 MHz}

test bench_chain-4.4 {a lead without a cell fails} -body {
    chain::main {-corner tt_027C_1v80 -lead}
} -returnCodes error -result {-lead needs a cell}

# a NAND lead on the extracted cells of the bench cases, without models
proc lead_context {} {
    set cases [file join $::root tests cases benches extracted]
    return [dict create cell zi_mq_nand2_1 netlist [file join $cases zi_mq_nand2_1.spice] \
        driver_netlist [file join $cases zi_mq_inv_1.spice] corner [deck::corner ss_n40C_1v80] \
        header "* no models\n"]
}

test bench_chain-5.1 {the lead takes the data on its pin and the other input from a rail} -body {
    set context [lead_context]
    set ports [deck::ports [dict get $context netlist] zi_mq_nand2_1]
    set text [chain::deck $context 4e8 5e-15 2 [list zi_mq_nand2_1 $ports B {A 1}]]
    list [regexp -inline -line {^x1 .*$} $text] [regexp -inline -line {^vside_a .*$} $text] \
        [regexp -inline -line {^x2 .*$} $text] [regexp -all -line {^cwire\d s\d 0 5e-15$} $text]
} -result {{{x1 side_a s0 s1 vphi vphib vpwr vgnd zi_mq_nand2_1}} {{vside_a side_a 0 1.8}} {{x2 s1 s2 vphi vphib vpwr vgnd zi_mq_inv_1}} 2}

test bench_chain-5.2 {a driver netlist without zi_mq_inv_1 fails} -body {
    set context [lead_context]
    dict set context driver_netlist [dict get $context netlist]
    chain::deck $context 4e8 5e-15 2
} -returnCodes error -match glob -result {*no subcircuit zi_mq_inv_1*}

cleanupTests
