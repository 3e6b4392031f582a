# Liberty energy bench, without ngspice

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches liberty_energy.tcl]
set cases [file join $root tests cases benches]

proc energies {name slew load} {
    liberty_energy::table_energies [file join $::cases $name.lib] $slew $load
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
    lmap kind {rise fall high low} {dict get $table $kind}
} -result {0.00753384 0.00619856 0.00112707 0.00117738}

test bench_liberty_energy-1.2 {the output arcs follow the load} -body {
    set table [energies good 1.48 0.013]
    lmap kind {rise fall high low} {dict get $table $kind}
} -result {0.01439 0.0136219 0.00112707 0.00117738}

test bench_liberty_energy-1.3 {a missing Liberty fails} -body {
    energies no_such_corner 1.48 0.0065
} -returnCodes error -match glob -result {liberty_energy: no Liberty *no_such_corner.lib}

test bench_liberty_energy-1.4 {a Liberty without the inverter fails} -body {
    energies no_cell 1.48 0.0065
} -returnCodes error -match glob -result {liberty_energy: no zi_mq_inv_1 in *no_cell.lib}

test bench_liberty_energy-1.5 {VPHI without its group for A low fails} -body {
    energies no_vphi_state 1.48 0.0065
} -returnCodes error -match glob -result {liberty_energy: no high energy of zi_mq_inv_1 in *no_vphi_state.lib}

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
    set entries [liberty_energy::entries {fall 0.625 low 0.125 rise 0.75 high 0.25}]
    lmap kind {rise fall high low} {dict get $entries $kind}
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
} -returnCodes error -match glob -result {*has when 'B', not A or !A}

test bench_liberty_energy-6.2 {a VPHI state with no table fails by name} -body {
    energies no_vphi_rise 1.48 0.0065
} -returnCodes error -match glob -result {*no rise_power on VPHI when !A*}

cleanupTests
