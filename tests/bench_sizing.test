# Sizing study, without ngspice

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches sizing.tcl]
set cases [file join $root tests cases sizing]

proc read_text {name} {
    set chan [open [file join $::cases $name] r]
    set text [read $chan]
    close $chan
    return $text
}

test bench_sizing-1.1 {every device of the NAND takes its group's width by kind} -body {
    set text [sizing::netlist zi_mq_nand2_1 [read_text nand2.cdl] {cell {0.55 0.65}}]
    regexp -all -inline {X\S+ [^\n]* w=[0-9.]+} $text
} -result {{XP1 p VPHIB VPHI VPWR sky130_fd_pr__pfet_01v8_hvt w=0.55} {XMPA Y A p VPWR sky130_fd_pr__pfet_01v8_hvt w=0.55} {XMPB Y B p VPWR sky130_fd_pr__pfet_01v8_hvt w=0.55} {XMNA Y A m VGND sky130_fd_pr__nfet_01v8 w=0.65} {XMNB m B n VGND sky130_fd_pr__nfet_01v8 w=0.65} {XN1 n VPHI VPHIB VGND sky130_fd_pr__nfet_01v8 w=0.65}}

test bench_sizing-1.2 {a device in no group fails} -body {
    set text [string map {"XN1 n" "XN2 n"} [read_text nand2.cdl]]
    sizing::netlist zi_mq_nand2_1 $text {cell {0.55 0.65}}
} -returnCodes error -result {sizing: device XN2 of zi_mq_nand2_1 is in no group}

test bench_sizing-1.3 {a schematic short of a grouped device fails} -body {
    set text [join [lsearch -all -inline -not [split [read_text nand2.cdl] \n] XMNB*] \n]
    sizing::netlist zi_mq_nand2_1 $text {cell {0.55 0.65}}
} -returnCodes error -result {sizing: zi_mq_nand2_1 has no device XMNB}

test bench_sizing-1.4 {a device line without a width fails} -body {
    set text [string map {"w=0.42 l=0.15\nXN1" "l=0.15\nXN1"} [read_text nand2.cdl]]
    sizing::netlist zi_mq_nand2_1 $text {cell {0.55 0.65}}
} -returnCodes error -result {sizing: device XMNB of zi_mq_nand2_1 has no width}

test bench_sizing-1.5 {a cell without groups fails} -body {
    sizing::variants nokit_cell
} -returnCodes error -result {sizing: no device groups for nokit_cell}

test bench_sizing-2.1 {the NAND has every pfet width with every nfet width} -body {
    llength [sizing::variants zi_mq_nand2_1]
} -result 12

test bench_sizing-2.2 {the XOR tries its complements at two sizes} -body {
    llength [sizing::variants zi_mq_xor2_1]
} -result 24

test bench_sizing-2.3 {variant names carry the widths in hundredths} -body {
    sizing::variant_name {stage {0.84 0.52} complements {0.42 0.42}}
} -result stage_p084_n052_complements_p042_n042

# The paper's strings, each output recomputed from the function
test bench_sizing-3.1 {NAND of 100 and 110 is 011 over both passes of six bits} -body {
    dict values [sizing::held_bits zi_mq_nand2_1]
} -result {0 1 1 0 1 1}

test bench_sizing-3.2 {XOR of 110 and 100 is 010} -body {
    dict values [sizing::held_bits zi_mq_xor2_1]
} -result {0 1 0 0 1 0}

test bench_sizing-3.3 {a pass is whole data cycles of two bits} -body {
    sizing::pass_bits zi_mq_nand2_1
} -result 6

test bench_sizing-3.4 {two bits a value on two periods each} -body {
    sizing::periods {1 0}
} -result {1 1 0 0}

test bench_sizing-4.1 {the least energy wins whichever comes first} -body {
    list [sizing::best {{a 40.1 0.1} {b 40.0 0.1}}] [sizing::best {{b 40.0 0.1} {a 40.1 0.1}}]
} -result {{b 40.0 0.1} {b 40.0 0.1}}

test bench_sizing-4.2 {a variant just short of the swing is never chosen} -body {
    sizing::best {{a 38.0 -0.001} {b 40.0 0.0}}
} -result {b 40.0 0.0}

test bench_sizing-4.3 {no variant that keeps the swing gives none} -body {
    sizing::best {{a 38.0 -0.001} {b 40.0 -0.2}}
} -result {}

test bench_sizing-4.4 {a garbled energy fails} -body {
    sizing::best {{a 38.0x 0.1}}
} -returnCodes error -result {sizing: garbled summary a 38.0x 0.1}

cleanupTests
