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
} -cleanup restore_environment -result {tt_027C_1v80 0.65 1.11 17e-15}

# Bench cases of the two-input cells
set extracted [file join $cases extracted]
set garbled [file join $cases garbled]

# Consecutive pairs of a walk, as sorted {old new} vector names
proc steps {walk} {
    set pairs {}
    foreach old [lrange $walk 0 end-1] new [lrange $walk 1 end] {
        lappend pairs [list [deck::vector_name $old] [deck::vector_name $new]]
    }
    return [lsort $pairs]
}

proc changes {inputs function} {
    set pairs {}
    foreach pair [mqserl::transitions [dict create inputs $inputs function $function]] {
        lappend pairs [lmap vector $pair {deck::vector_name $vector}]
    }
    return [lsort $pairs]
}

test bench_sine-5.1 {the inverter's walk goes down and back} -body {
    sine::walk A !A {A 1}
} -result {{A 1} {A 0} {A 1}}

test bench_sine-5.2 {the NAND walk takes every output change once and returns} -body {
    set walk [sine::walk {A B} !(A&B) {A 1 B 1}]
    list [llength $walk] [lindex $walk 0] [lindex $walk end] \
        [expr {[steps $walk] eq [changes {A B} !(A&B)]}]
} -result {7 {A 1 B 1} {A 1 B 1} 1}

test bench_sine-5.3 {the XOR walk takes every output change once and returns} -body {
    set walk [sine::walk {A B} A^B {A 0 B 0}]
    list [llength $walk] [lindex $walk 0] [lindex $walk end] \
        [expr {[steps $walk] eq [changes {A B} A^B]}]
} -result {9 {A 0 B 0} {A 0 B 0} 1}

test bench_sine-5.4 {every input vector is on the NAND walk} -body {
    lsort -unique [lmap vector [sine::walk {A B} !(A&B) {A 1 B 1}] {deck::vector_name $vector}]
} -result {A0B0 A0B1 A1B0 A1B1}

test bench_sine-5.5 {a function that never changes has no walk} -body {
    sine::walk {A B} A|!A {A 0 B 0}
} -returnCodes error -result {sine: the output of A|!A never changes}

test bench_sine-5.6 {a start vector of other pins fails} -body {
    sine::walk {A B} A^B {A 0 C 0}
} -returnCodes error -match glob -result {sine: start vector A0C0 is not a vector of A B}

test bench_sine-5.7 {a closed walk takes every edge once} -body {
    sine::circuit a {a {b c} b {a} c {a}}
} -result {a b a c a}

test bench_sine-5.8 {a graph with more edges out of a node than into it has no closed walk} -body {
    sine::circuit a {a {b c} b {a} c {}}
} -result {}

test bench_sine-5.9 {edges out of reach of the start leave no closed walk} -body {
    sine::circuit a {a {b} b {a} c {d} d {c}}
} -result {}

test bench_sine-6.1 {the paper's NAND strings give one vector a bit} -body {
    sine::string_vectors [sine::paper_strings zi_mq_nand2_1]
} -result {{A 1 B 1} {A 0 B 1} {A 0 B 0}}

test bench_sine-6.2 {the paper's XOR strings give one vector a bit} -body {
    sine::string_vectors [sine::paper_strings zi_mq_xor2_1]
} -result {{A 1 B 1} {A 1 B 0} {A 0 B 0}}

test bench_sine-6.3 {strings of unequal length fail} -body {
    sine::string_vectors {A {1 0 0} B {1 1}}
} -returnCodes error -match glob -result {sine: the strings of A B differ in length}

test bench_sine-6.4 {a bit that is not 0 or 1 fails} -body {
    sine::string_vectors {A {1 0 x}}
} -returnCodes error -result {sine: bit 'x' of A is not 0 or 1}

test bench_sine-6.5 {empty strings fail} -body {
    sine::string_vectors {A {}}
} -returnCodes error -result {sine: no bits in the strings}

test bench_sine-6.6 {a cell without strings in the paper fails} -body {
    sine::paper_strings zi_mq_inv_1
} -returnCodes error -result {sine: the paper gives no input strings for zi_mq_inv_1}

test bench_sine-7.1 {a cell must be named} -setup save_environment -body {
    sine::cell_context swing {-corner tt_027C_1v80}
} -cleanup restore_environment -returnCodes error -result {swing: no cell; give -cell NAME}

test bench_sine-7.2 {-cell without a name fails} -setup save_environment -body {
    sine::cell_context swing {-corner tt_027C_1v80 -cell}
} -cleanup restore_environment -returnCodes error -result {swing: -cell needs a value}

test bench_sine-7.3 {a garbled cell name fails} -setup save_environment -body {
    sine::cell_context swing {-cell ../zi_mq_inv_1 -corner tt_027C_1v80}
} -cleanup restore_environment -returnCodes error -result {swing: garbled cell name ../zi_mq_inv_1}

test bench_sine-7.4 {a worker count that is not a count fails} -setup save_environment -body {
    sine::cell_context swing {-cell zi_mq_inv_1 -workers 0}
} -cleanup restore_environment -returnCodes error -result {swing: -workers 0 is not a count}

test bench_sine-7.5 {an unknown argument fails} -setup save_environment -body {
    sine::cell_context swing {-cell zi_mq_inv_1 -fast}
} -cleanup restore_environment -returnCodes error -result {swing: unknown argument -fast}

test bench_sine-7.6 {a cell without a description fails} -setup save_environment -body {
    signoff 1.8
    sine::cell_context swing {-cell zi_tap_1}
} -cleanup restore_environment -returnCodes error -match glob -result {characterise: no cell description *zi_tap_1.char}

test bench_sine-7.7 {under signoff the cell's own netlist holds its driver} -setup save_environment -body {
    signoff 1.8
    set ::env(SIGNOFF_NETLIST) [file join $extracted zi_mq_inv_1.spice]
    set context [sine::cell_context swing {-cell zi_mq_inv_1}]
    list [dict get $context inputs] [dict get $context function] [dict get $context low] \
        [dict get $context high] [expr {[dict get $context driver_netlist] eq $::env(SIGNOFF_NETLIST)}] \
        [regexp -all {\.include} [dict get $context header]]
} -cleanup restore_environment -result {A !A 0.65 1.11 1 2}

test bench_sine-7.8 {under signoff a netlist without the cell fails} -setup save_environment -body {
    signoff 1.8
    set ::env(SIGNOFF_NETLIST) [file join $extracted zi_mq_nand2_1.spice]
    sine::cell_context swing {-cell zi_mq_inv_1}
} -cleanup restore_environment -returnCodes error -match glob -result {deck: no subcircuit zi_mq_inv_1 in *}

# A project whose library.toml gives the NAND no levels and the XOR none for Y
proc in_project {folder body} {
    set saved $::sine::root
    set ::sine::root [file join $::cases $folder]
    try {
        uplevel 1 $body
    } finally {
        set ::sine::root $saved
    }
}

test bench_sine-7.9 {a cell without levels fails} -setup save_environment -body {
    signoff 1.8
    in_project no_levels {sine::cell_context swing {-cell zi_mq_nand2_1}}
} -cleanup restore_environment -returnCodes error -result {swing: signoff/library.toml gives no levels for zi_mq_nand2_1}

test bench_sine-7.10 {a cell without levels for its output fails} -setup save_environment -body {
    signoff 1.8
    in_project no_levels {sine::cell_context swing {-cell zi_mq_xor2_1}}
} -cleanup restore_environment -returnCodes error -result {swing: signoff/library.toml gives no levels for zi_mq_xor2_1 pin Y}

test bench_sine-7.11 {strings of our own serve a cell that the paper has none for} -body {
    list [sine::paper_strings zi_mq_inv_1 {zi_mq_inv_1 {A 10}}] [sine::paper_strings zi_mq_nand2_1 {zi_mq_inv_1 {A 10}}]
} -result {{A {1 0}} {A {1 0 0} B {1 1 0}}}

test bench_sine-8.1 {the driver comes from the extracted folder when the cell lacks it} -body {
    lassign [sine::driver_netlist swing [file join $extracted zi_mq_nand2_1.spice] $extracted] netlist include
    list [file tail $netlist] [regexp {^\.include "[^"]*zi_mq_inv_1\.spice"\n$} $include]
} -result {zi_mq_inv_1.spice 1}

test bench_sine-8.2 {a netlist that holds the driver is not included twice} -body {
    set netlist [file join $extracted both.spice]
    lassign [sine::driver_netlist swing $netlist $extracted] driver include
    list [expr {$driver eq $netlist}] $include
} -result {1 {}}

test bench_sine-8.3 {a missing driver netlist fails} -body {
    sine::driver_netlist swing [file join $extracted zi_mq_nand2_1.spice] $garbled
} -returnCodes error -match glob -result {swing: no driver netlist *zi_mq_inv_1.spice; run make extract}

test bench_sine-9.1 {the kit XOR's output is X} -body {
    set kit [sine::kit_cell [dict create cell zi_mq_xor2_1 inputs {A B} extracted $extracted]]
    list [dict get $kit name] [dict get $kit output] [dict get $kit ports]
} -result {sky130_fd_sc_hd__xor2_1 X {A B VGND VNB VPB VPWR X}}

test bench_sine-9.2 {a continued port line is read} -body {
    dict get [sine::kit_cell [dict create cell zi_mq_nand2_1 inputs {A B} extracted $extracted]] output
} -result Y

test bench_sine-9.3 {a kit cell with two outputs fails} -body {
    sine::kit_cell [dict create cell zi_mq_xor2_1 inputs {A B} extracted $garbled]
} -returnCodes error -result {sine: sky130_fd_sc_hd__xor2_1 has outputs {X Y}, not one}

test bench_sine-9.4 {a kit cell without one of our inputs fails} -body {
    sine::kit_cell [dict create cell zi_mq_nand2_1 inputs {A B} extracted $garbled]
} -returnCodes error -result {sine: sky130_fd_sc_hd__nand2_1 has no input B}

test bench_sine-9.5 {a kit that is not on the machine fails} -setup {
    set saved $::sine::kit_cells
    dict set ::sine::kit_cells zi_mq_nand2_1 nokit__nand2_1
} -body {
    sine::kit_cell [dict create cell zi_mq_nand2_1 inputs {A B} extracted $extracted]
} -cleanup {
    set ::sine::kit_cells $saved
} -returnCodes error -match glob -result {sine: no netlist *nokit__nand2_1.spice; run make extract}

test bench_sine-9.6 {a cell without a kit cell beside it fails} -body {
    sine::kit_cell [dict create cell zi_tap_1 inputs {} extracted $extracted]
} -returnCodes error -result {sine: no kit cell is set beside zi_tap_1}

test bench_sine-10.1 {each pin's data is the complement of its values} -body {
    sine::input_data [dict create inputs {A B}] {{A 1 B 0} {A 0 B 0}} 1 5e-9 m
} -result {vmdata_a mdata_a 0 pwl(0 0.0 4.875e-09 0.0 5.125e-09 1.8)
vmdata_b mdata_b 0 pwl(0 1.8)
}

test bench_sine-10.2 {each input has its own zi_mq_inv_1 driver} -body {
    sine::input_drivers [dict create inputs {A B} driver_netlist [file join $extracted zi_mq_inv_1.spice]] \
        m 0 {A a0 B b0} {VPHI vphi_d VPHIB vphib_d VPWR vpwr_d VGND 0}
} -result {xmdrive_a0 mdata_a a0 vphi_d vphib_d vpwr_d 0 zi_mq_inv_1
xmdrive_b0 mdata_b b0 vphi_d vphib_d vpwr_d 0 zi_mq_inv_1
}

cleanupTests
