# Values the characteriser reads from the sign-off configuration

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char config.tcl]
source [file join $root char edges.tcl]
set cases [file join $root tests cases char]

test char_config-1.1 {the library settings give the edge and the levels} -body {
    set data [config::read_toml [file join $root signoff library.toml]]
    list [llength [dict get $data waveform]] [dict get $data levels zi_mq_inv_1 A]
} -result {11 {0.65 1.11}}

test char_config-1.2 {the locked limits give the three CI corners} -body {
    dict get [config::read_toml [file join $root signoff zirad.limits.toml]] corners
} -result {tt_027C_1v80 ss_n40C_1v80 tt_125C_1v80}

test char_config-1.3 {10 to 90 percent of the half cosine is 0.59 of its duration} -body {
    set waveform [dict get [config::read_toml [file join $root signoff library.toml]] waveform]
    format %.4f [edge::span $waveform]
} -result 0.5919

test char_config-1.4 {the library settings give each spec row's figure and bounds} -body {
    set rows [dict get [config::read_toml [file join $root signoff library.toml]] spec]
    list [llength $rows] [lsearch -inline -index 1 $rows chain_400]
} -result {70 {name chain_400 figure chain.depth_400 min 2}}

test char_config-1.5 {a spec bound that is no number fails} -body {
    config::read_toml [file join $cases bad_spec_bound.toml]
} -returnCodes error -match glob -result {config: garbled spec min "four" in *bad_spec_bound.toml}

test char_config-2.1 {a waveform point that is no number fails} -body {
    config::read_toml [file join $cases bad_waveform.toml]
} -returnCodes error -match glob -result {config: garbled waveform point *half*}

test char_config-2.2 {a waveform that stops short of its swing fails} -body {
    config::read_toml [file join $cases short_waveform.toml]
} -returnCodes error -match glob -result {config: the waveform in * must run from (0, 0) to (1, 1)}

test char_config-2.3 {levels that are not a pair fail} -body {
    config::read_toml [file join $cases bad_levels.toml]
} -returnCodes error -match glob -result {config: levels of A must be a pair*}

test char_config-2.4 {a missing configuration fails} -body {
    config::read_toml [file join $cases no_such.toml]
} -returnCodes error -match glob -result {config: no file *no_such.toml}

test char_config-3.1 {the CI corners are at the supply the decks drive} -body {
    set argv0 ""
    source [file join $root char characterise.tcl]
    characterise::check_corners {tt_027C_1v80 ss_n40C_1v80 tt_125C_1v80}
} -result {}

test char_config-3.2 {a corner at another supply fails} -body {
    characterise::check_corners {tt_027C_1v80 ss_n40C_1v62}
} -returnCodes error -result {characterise: corner ss_n40C_1v62 is not at the 1.8 V that the decks drive}

test char_config-3.3 {a garbled corner name fails} -body {
    characterise::check_corners {tt_27C}
} -returnCodes error -result {deck: corner name tt_27C is not PROCESS_TEMPERATUREC_VOLTAGE}

cleanupTests
