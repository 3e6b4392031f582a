# Liberty energy bench, without ngspice

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches liberty_energy.tcl]
set cases [file join $root tests cases benches]

set nand_cases [file join $root tests cases liberty_energy]
set nand {inputs {A B} output Y function !(A&B)}

proc energies {name slew load} {
    liberty_energy::table_energies [file join $::cases $name.lib] zi_mq_inv_1 A Y $slew $load
}

proc nand_energies {name slew load} {
    liberty_energy::table_energies [file join $::nand_cases $name.lib] zi_mq_nand2_1 {A B} Y $slew $load
}

# Library body of a case and the VPHI rise_power table for one state of A
proc library {name} {
    set chan [open [file join $::cases $name.lib] r]
    set items [specify::parse [read $chan]]
    close $chan
    return [lindex [specify::groups $items library] 0 3]
}

proc vphi_table {library when} {
    set cell [lindex [specify::groups $library cell] 0 3]
    foreach pin [specify::groups $cell pin] {
        if {[lindex $pin 2 0] ne "VPHI"} {
            continue
        }
        foreach power [specify::groups [lindex $pin 3] internal_power] {
            if {[specify::attribute [lindex $power 3] when] eq $when} {
                return [lindex [specify::groups [lindex $power 3] rise_power] 0]
            }
        }
    }
    error "no VPHI table for $when"
}

test bench_liberty_energy-1.1 {the tables give each entry at 1.48 ns and 6.5 fF} -body {
    set table [energies good 1.48 0.0065]
    lmap kind {rise fall {when !A} {when A}} {dict get $table $kind}
} -result {0.00753384 0.00619856 0.00112707 0.00117738}

test bench_liberty_energy-1.2 {the output arcs follow the load} -body {
    set table [energies good 1.48 0.013]
    lmap kind {rise fall {when !A} {when A}} {dict get $table $kind}
} -result {0.01439 0.0136219 0.00112707 0.00117738}

test bench_liberty_energy-1.3 {a missing Liberty fails} -body {
    energies no_such_corner 1.48 0.0065
} -returnCodes error -match glob -result {specify: no Liberty *no_such_corner.lib}

test bench_liberty_energy-1.4 {a Liberty without the inverter fails} -body {
    energies no_cell 1.48 0.0065
} -returnCodes error -match glob -result {specify: no cell zi_mq_inv_1 in *no_cell.lib}

test bench_liberty_energy-1.5 {VPHI without its group for A low fails} -body {
    energies no_vphi_state 1.48 0.0065
} -returnCodes error -match glob -result {liberty_energy: no when !A energy of zi_mq_inv_1 in *no_vphi_state.lib}

test bench_liberty_energy-1.6 {Y without its power group fails} -body {
    energies no_y_power 1.48 0.0065
} -returnCodes error -match glob -result {liberty_energy: no rise energy of zi_mq_inv_1 in *no_y_power.lib}

test bench_liberty_energy-1.7 {Y without fall_power fails} -body {
    energies no_fall_power 1.48 0.0065
} -returnCodes error -match glob -result {liberty_energy: no fall_power on Y in *no_fall_power.lib}

test bench_liberty_energy-1.8 {a Liberty cut off inside the cell fails} -body {
    energies truncated 1.48 0.0065
} -returnCodes error -result "specify: expected '\}' in Liberty, found ''"

test bench_liberty_energy-1.9 {a load off the index fails} -body {
    energies good 1.48 0.005
} -returnCodes error -result {specify: template energy_5x5 has no index point 1.48, 0.005}

test bench_liberty_energy-2.1 {a one-index table is read at its slew} -body {
    set body [library good]
    list [specify::entry $body [vphi_table $body !A] 0.74] \
        [specify::entry $body [vphi_table $body A] 73.8]
} -result {0.00130159 0.000400468}

test bench_liberty_energy-2.2 {a slew off the index fails} -body {
    set body [library good]
    specify::entry $body [vphi_table $body A] 1.5
} -returnCodes error -result {specify: template energy_5 has no index point 1.5}

test bench_liberty_energy-2.3 {a two-index table given one point fails} -body {
    set body [library good]
    set cell [lindex [specify::groups $body cell] 0 3]
    foreach pin [specify::groups $cell pin] {
        if {[lindex $pin 2 0] eq "Y"} {
            set power [lindex [specify::groups [lindex $pin 3] internal_power] 0 3]
            set table [lindex [specify::groups $power rise_power] 0]
        }
    }
    specify::entry $body $table 1.48
} -returnCodes error -result {specify: template energy_5x5 has two indices, but one point was given}

test bench_liberty_energy-3.1 {the energy stored in the load is taken off} -body {
    set values {e_rise_0 20e-15 y_rise_start_0 0.3 y_rise_stop_0 1.5}
    format %.6f [liberty_energy::period_energy $values rise 0 10e-15]
} -result 0.009200

test bench_liberty_energy-3.2 {energy returned by a falling load is added back} -body {
    set values {e_fall_2 -4e-15 y_fall_start_2 1.5 y_fall_stop_2 0.3}
    format %.6f [liberty_energy::period_energy $values fall 2 10e-15]
} -result 0.006800

test bench_liberty_energy-4.1 {an output arc is its period less the next one} -body {
    set entries [liberty_energy::entries !A {{{A 0} {A 1}}} \
        {{new 0.625 new_again 0.125 old 0.75 old_again 0.25}}]
    lmap kind {rise fall {when !A} {when A}} {lindex [dict get $entries $kind] 0}
} -result {0.5 0.5 0.25 0.125}

test bench_liberty_energy-5.1 {each kind is compared with its own table} -body {
    liberty_energy::ratios {rise 2.0 fall 3.0 high 1.0 low 0.5} \
        {rise 4.0 fall 2.0 high 0.5 low 0.25} {rise fall high low} {at 13 fF}
} -result {{0.5 {rise at 13 fF}} {1.5 {fall at 13 fF}} {2.0 {high at 13 fF}} {2.0 {low at 13 fF}}}

test bench_liberty_energy-5.2 {only the named kinds are compared} -body {
    liberty_energy::ratios {rise 2.0 fall 3.0 high 1.0 low 0.5} \
        {rise 4.0 fall 2.0 high 0 low 0} {rise fall} {at 1 fF}
} -result {{0.5 {rise at 1 fF}} {1.5 {fall at 1 fF}}}

test bench_liberty_energy-5.3 {a table entry of zero fails} -body {
    liberty_energy::ratios {rise 2.0 fall 3.0} {rise 4.0 fall 0} {rise fall} {at 13 fF}
} -returnCodes error -result {liberty_energy: Liberty gives 0 pJ for fall at 13 fF}

test bench_liberty_energy-6.1 {a VPHI state other than A or !A fails by name} -body {
    energies odd_when 1.48 0.0065
} -returnCodes error -match glob -result {*has when 'B', not one of !A, A}

test bench_liberty_energy-6.2 {a VPHI state with no table fails by name} -body {
    energies no_vphi_rise 1.48 0.0065
} -returnCodes error -match glob -result {*no rise_power on VPHI when !A*}

# Two-input cells

test bench_liberty_energy-7.1 {a pair and its reverse are one run} -body {
    list [llength [liberty_energy::pairs $nand]] \
        [llength [liberty_energy::pairs {inputs {A B} function A^B}]] \
        [liberty_energy::pairs {inputs A function !A}]
} -result {3 4 {{{A 0} {A 1}}}}

test bench_liberty_energy-7.2 {the NAND tables give each entry at 1.48 ns and 9 fF} -body {
    set table [nand_energies nand2 1.48 0.009]
    lmap kind {rise fall {when !A&!B} {when !A&B} {when A&!B} {when A&B}} {dict get $table $kind}
} -result {0.0116272 0.00985906 0.00107938 0.000946384 0.000915326 0.00128493}

test bench_liberty_energy-7.3 {a table's own load index overrides the template} -body {
    dict get [nand_energies nand2 1.48 0.00225] rise
} -result 0.00446585

test bench_liberty_energy-7.4 {VPHI without its group for A&B fails} -body {
    nand_energies nand2_no_state 1.48 0.009
} -returnCodes error -match glob -result {liberty_energy: no when A&B energy of zi_mq_nand2_1 in *nand2_no_state.lib}

test bench_liberty_energy-7.5 {VPHI when !A&B without its table fails} -body {
    nand_energies nand2_no_vphi_rise 1.48 0.009
} -returnCodes error -match glob -result {liberty_energy: no rise_power on VPHI when !A&B in *nand2_no_vphi_rise.lib}

test bench_liberty_energy-7.6 {Y without fall_power fails} -body {
    nand_energies nand2_no_fall_power 1.48 0.009
} -returnCodes error -match glob -result {liberty_energy: no fall_power on Y in *nand2_no_fall_power.lib}

test bench_liberty_energy-7.7 {the NAND is not read as the inverter} -body {
    liberty_energy::table_energies [file join $nand_cases nand2.lib] zi_mq_inv_1 A Y 1.48 0.009
} -returnCodes error -match glob -result {specify: no cell zi_mq_inv_1 in *nand2.lib}

# Worst of the pairs. Pairs 0 and 1 both fall to A&B, with fall arcs of 0.3
# and 0.5 pJ given in both orders.
proc nand_periods {first second} {
    set pairs [liberty_energy::pairs $::nand]
    set energies [list \
        [dict create new [expr {$first + 0.1}] new_again 0.1 old 0.4 old_again 0.2] \
        [dict create new [expr {$second + 0.1}] new_again 0.1 old 0.4 old_again 0.3] \
        [dict create new 0.2 new_again 0.1 old 0.3 old_again 0.2]]
    return [liberty_energy::entries !(A&B) $pairs $energies]
}

test bench_liberty_energy-8.1 {the greater fall is kept when it comes second} -body {
    dict get [nand_periods 0.3 0.5] fall
} -result {0.5 {!A&B to A&B}}

test bench_liberty_energy-8.2 {the greater fall is kept when it comes first} -body {
    dict get [nand_periods 0.5 0.3] fall
} -result {0.5 {!A&!B to A&B}}

test bench_liberty_energy-8.3 {each state keeps its own worst} -body {
    set entries [nand_periods 0.3 0.5]
    lmap kind {rise {when !A&!B} {when !A&B} {when A&!B} {when A&B}} {dict get $entries $kind}
} -result {{0.2 {A&B to !A&!B}} {0.2 {A&B to !A&!B}} {0.3 {A&B to !A&B}} {0.2 {A&B to A&!B}} {0.1 {!A&!B to A&B}}}

# Figures at the limits of the rows, 0.9 and 1.1
test bench_liberty_energy-9.1 {ratios just past both limits reach the figures} -body {
    liberty_energy::report [liberty_energy::ratios {rise 0.8999 fall 1.1001 {when A&B} 1.0} \
        {rise 1.0 fall 1.0 {when A&B} 1.0} {rise fall {when A&B}} {at 9 fF}]
} -output "liberty_energy: least ratio at rise at 9 fF, greatest at fall at 9 fF
ratio_least = 0.8999
ratio_greatest = 1.1001
"

test bench_liberty_energy-9.2 {ratios just inside both limits reach the figures} -body {
    liberty_energy::report [liberty_energy::ratios {rise 0.9001 fall 1.0999} \
        {rise 1.0 fall 1.0} {rise fall} {at 1 fF}]
} -output "liberty_energy: least ratio at rise at 1 fF, greatest at fall at 1 fF
ratio_least = 0.9001
ratio_greatest = 1.0999
"

test bench_liberty_energy-9.3 {a state the run did not give fails} -body {
    liberty_energy::ratios {rise 1.0 fall 1.0} {rise 1.0 fall 1.0 {when A&B} 1.0} \
        {rise fall {when A&B}} {at 9 fF}
} -returnCodes error -result {liberty_energy: the run gives no when A&B at 9 fF}

# Result files, cut from a NAND run at tt 27 C: pair 0 (!A&!B and A&B) at 1 fF
test bench_liberty_energy-10.1 {a run's result file is read and netted} -body {
    set values [liberty_energy::read_results [file join $nand_cases good.out] 1]
    lmap kind {new new_again old old_again} {
        format %.4f [expr {1e3 * [liberty_energy::period_energy $values $kind 0 1e-15]}]
    }
} -result {1.5507 0.7234 3.6463 0.4416}

test bench_liberty_energy-10.2 {a garbled result file fails} -body {
    liberty_energy::read_results [file join $nand_cases garbled.out] 1
} -returnCodes error -match glob -result {measure: garbled result line 17 of *garbled.out*}

test bench_liberty_energy-10.3 {a result file short of copies fails} -body {
    liberty_energy::read_results [file join $nand_cases good.out] 2
} -returnCodes error -match glob -result {measure: no value for e_new_1 at point p0 in *good.out}

# Deck of the NAND on the extracted netlist of the cases
test bench_liberty_energy-11.1 {one copy for each pair and load, each on its own sources} -body {
    set context [dict merge $nand [dict create corner {name tt_027C_1v80} cell zi_mq_nand2_1 \
        netlist [file join $cases extracted zi_mq_nand2_1.spice] header "" \
        levels {A {0.65 1.13} B {0.65 1.13} Y {0.65 1.13}}]]
    set text [liberty_energy::deck $context [liberty_energy::pairs $nand] 1.48e-9 {1e-15 9e-15}]
    list [regexp -all -line {^x\d+ } $text] [regexp -all -line {^vvpwr_\d+ } $text] \
        [regexp -all -line {^vvphi_\d+ } $text] [regexp -all -line {^ba_\d+ } $text] \
        [regexp -all -line {^meas tran e_} $text]
} -result {6 6 6 3 24}

test bench_liberty_energy-11.2 {the inputs follow old, new, new, old, old after the settling periods} -body {
    set context [dict merge $nand [dict create corner {name tt_027C_1v80} cell zi_mq_nand2_1 \
        netlist [file join $cases extracted zi_mq_nand2_1.spice] header "" \
        levels {A {0.65 1.13} B {0.65 1.13} Y {0.65 1.13}}]]
    set text [liberty_energy::deck $context {{{A 0 B 1} {A 1 B 1}}} 1.48e-9 {1e-15}]
    regexp -line {^vdata_a_0 data_a_0 0 pwl\((.*)\)$} $text -> first
    regexp -line {^vdata_b_0 data_b_0 0 pwl\((.*)\)$} $text -> second
    list [lmap {time value} $first {set value}] $second
} -result {{0.0 0.0 1.8 1.8 0.0 0.0 1.8 1.8 0.0} {0 1.8}}

cleanupTests
