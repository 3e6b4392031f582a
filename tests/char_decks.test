# Deck header and its check of the netlist against the kit's model files

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char decks.tcl]
set cases [file join $root tests cases char decks]
set corner [deck::corner ss_n40C_1v80]

proc header {name} {
    deck::header "deck test" $::corner [file join $::cases $name]
}

# Lines of a header after the PDK's model folder, which differs by machine
proc relative {text} {
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined]/
    return [split [string map [list $models ""] [string trimright $text \n]] \n]
}

# Header
test char_decks-1.1 {a netlist of fets loads the five model files of its process} -body {
    lrange [relative [header fets.spice]] 6 11
} -result {{.include continuous/parameters_fet_ss.spice} {.include continuous/parameters_res_nom.spice} {.include continuous/parameters_cap_nom.spice} {.include continuous/models_global.spice} {.include continuous/models_fet.spice} {.temp -40}}

test char_decks-1.2 {the header keeps its title, switches and factors} -body {
    lrange [relative [header fets.spice]] 0 5
} -result {{* deck test} {.param MC_MM_SWITCH=0} {.param MC_PR_SWITCH=0} {.param corner_factor=1} {.param process_mc_factor=1} {.param mismatch_factor=1}}

test char_decks-1.3 {the netlist comes last, quoted} -body {
    expr {[lindex [relative [header fets.spice]] end] eq ".include \"[file join $cases fets.spice]\""}
} -result 1

test char_decks-1.4 {the fets of a netlist are read as subcircuits} -body {
    deck::used_devices [file join $cases fets.spice]
} -result {{subckt sky130_fd_pr__nfet_01v8} {subckt sky130_fd_pr__pfet_01v8_hvt} {subckt sky130_fd_pr__pfet_01v8}}

# Devices outside the model files
test char_decks-2.1 {a poly resistor fails with its name and the netlist's} -body {
    header resistor.spice
} -returnCodes error -result {deck: resistor.spice uses sky130_fd_pr__res_high_po, which the loaded models do not define}

test char_decks-2.2 {a made-up model and a model local to a kit subcircuit fail} -body {
    header made_up.spice
} -returnCodes error -result {deck: made_up.spice uses zi_made_up_nmos, nshort_model, which the loaded models do not define}

test char_decks-2.3 {a netlist that includes another fails} -body {
    header included.spice
} -returnCodes error -result {deck: included.spice includes fets.spice, which the device check does not follow}

test char_decks-2.4 {a missing netlist fails} -body {
    header missing.spice
} -returnCodes error -match glob -result {deck: no netlist */tests/cases/char/decks/missing.spice}

# Continuation lines, comments, case and parameters
test char_decks-3.1 {device lines over continuation lines are read whole, in any case} -body {
    deck::used_devices [file join $cases continued.spice]
} -result {{subckt SKY130_FD_PR__NFET_01V8} {subckt Sky130_Fd_Pr__Pfet_01v8_Hvt} {subckt sky130_fd_pr__pfet_01v8}}

test char_decks-3.2 {a netlist of continued device lines loads} -body {
    llength [relative [header continued.spice]]
} -result 13

test char_decks-3.3 {a subcircuit named on a continuation line is the one checked} -body {
    header continued_resistor.spice
} -returnCodes error -result {deck: continued_resistor.spice uses sky130_fd_pr__res_high_po, which the loaded models do not define}

# Model files
test char_decks-4.1 {a model file defines its top-level models, binned ones also by their base name} -body {
    lsort [dict keys [deck::defined_in [file join $cases models.spice]]]
} -result {{model zi_nmos} {model zi_nmos.0} {subckt zi_wrapped}}

test char_decks-4.2 {the kit's fets are among the loaded devices and its resistors are not} -body {
    set loaded [deck::loaded_devices [deck::model_paths tt]]
    list [dict exists $loaded {subckt sky130_fd_pr__nfet_01v8}] \
        [dict exists $loaded {subckt sky130_fd_pr__pfet_01v8_hvt}] \
        [dict exists $loaded {subckt sky130_fd_pr__res_high_po}]
} -result {1 1 0}

test char_decks-4.3 {each model file is read once per process} -setup {
    set deck::defined [dict create]
    set reads 0
    trace add execution deck::defined_in enter {apply {args {incr ::reads}}}
} -body {
    header fets.spice
    deck::header "deck test" [deck::corner ff_125C_1v80] [file join $cases fets.spice]
    header continued.spice
    list $reads [llength [dict keys $deck::defined]]
} -cleanup {
    trace remove execution deck::defined_in enter {apply {args {incr ::reads}}}
} -result {6 6}

test char_decks-4.4 {without PDK_ROOT the header fails} -setup {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    header fets.spice
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -result {deck: PDK_ROOT is not set}

cleanupTests
