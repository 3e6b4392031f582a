# Constraint searches, without ngspice

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {queue measure config edges decks mqserl liberty specify} {
    source [file join $root char $part.tcl]
}
source [file join $root char characterise.tcl]

proc margin_line {held} {
    lindex [regexp -inline -line {^let marginv = .*$} [mqserl::probe 10e-9 1e-12 9e-9 $held]] 0
}

test char_constraint-1.1 {a held 0 fails only as it rises past the reference} -body {
    margin_line 0
} -result {let marginv = yend - $yref - 0.18}

test char_constraint-1.2 {a held 1 fails only as it falls past the reference} -body {
    margin_line 1
} -result {let marginv = $yref - yend - 0.18}

# the XOR at ss -40 C holds 0.203 V after a late move and 0.023 V after an
# early one, which is no failure
test char_constraint-1.3 {a level nearer the rail than the reference works} -body {
    set yref 0.203
    set yend 0.023
    expr {$yend - $yref - 0.18 <= 0}
} -result 1

test char_constraint-2.1 {a NAND hold reference keeps the old output} -body {
    set cell [dict create name zi_mq_nand2_1 inputs {A B} output Y function {!(A&B)} \
        levels {A {0.65 1.13} B {0.65 1.13} Y {0.65 1.13}} corner [deck::corner tt_027C_1v80] \
        netlist [file join $root cells zi_mq_nand2_1 zi_mq_nand2_1.cdl] ports {A B Y VPHI VPHIB VPWR VGND} \
        waveform {{0 0} {0.5 0.5} {1 1}}]
    set deck [mqserl::constraint_deck $cell hold A {B 1} 0 {0.74e-9} {0.74e-9} 1e-15]
    regexp -line {^let marginv = .*$} [dict get $deck text] line
    set line
} -result {let marginv = yend - $yref - 0.18}

test char_constraint-2.2 {a NAND setup reference takes the new output} -body {
    set deck [mqserl::constraint_deck $cell setup A {B 1} 0 {0.74e-9} {0.74e-9} 1e-15]
    regexp -line {^let marginv = .*$} [dict get $deck text] line
    set line
} -result {let marginv = $yref - yend - 0.18}

test char_constraint-3.1 {the deck loads Y with the load it is given} -body {
    set deck [mqserl::constraint_deck $cell setup A {B 1} 0 {0.74e-9} {0.74e-9} 9e-15]
    regexp -line {^cc .*$} [dict get $deck text] line
    set line
} -result {cc y_c 0 9e-15}

test char_constraint-3.2 {every constraint is searched at 1 fF and at max_capacitance} -body {
    set inverter [dict create name zi_mq_inv_1 inputs A output Y function !A max_capacitance 14e-15 \
        levels {A {0.65 1.11} Y {0.65 1.11}} corner [deck::corner tt_027C_1v80] \
        netlist [file join $root cells zi_mq_inv_1 zi_mq_inv_1.cdl] ports {A Y VPHI VPHIB VPWR VGND} \
        waveform {{0 0} {0.5 0.5} {1 1}}]
    set loads {}
    dict for {job deck} [characterise::decks $inverter] {
        if {[regexp {^(setup|hold)_} $job]} {
            regexp -line {^cc y_c 0 (\S+)$} [dict get $deck text] -> load
            lappend loads $job $load
        }
    }
    set loads
} -result {setup_A_rise_light 1e-15 setup_A_rise_heavy 1.4e-14 setup_A_fall_light 1e-15 setup_A_fall_heavy 1.4e-14 hold_A_rise_light 1e-15 hold_A_rise_heavy 1.4e-14 hold_A_fall_light 1e-15 hold_A_fall_heavy 1.4e-14}

# the walk keeps the load that sets each entry
proc load_setters {light heavy} {
    set decks [dict create setup_A_fall_light [dict create tags {}] setup_A_fall_heavy [dict create tags {}]]
    set results [dict create setup_A_fall_light [dict create p0 [dict create setup $light]] \
        setup_A_fall_heavy [dict create p0 [dict create setup $heavy]]]
    characterise::setters [dict create inputs A] $decks $results
}

test char_constraint-3.3 {the worse load sets the entry, in either order} -body {
    list [load_setters 1.58e-9 3.35e-9] [load_setters 3.35e-9 1.58e-9]
} -result {{setup_A_fall_heavy p0} {setup_A_fall_light p0}}

# Input arcs
test char_constraint-4.1 {an input arc's measured edge starts preset_hold after the last preset event of its history} -body {
    set cell [dict create name zi_mq_inv_1 inputs A output Y function !A]
    lsort -unique [lmap {tag meaning} [mqserl::input_instances $cell] {
        list [dict get $meaning history] [format %.1f [expr {[dict get $meaning start] * 1e9}]]
    }]
} -result {{open 19.5} {reopened 24.0}}

cleanupTests
