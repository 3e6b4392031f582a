# Liberty timing bench, without ngspice

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches liberty_timing.tcl]
set cases [file join $root tests cases liberty_timing]

proc setups {name} {
    liberty_timing::table_setups [file join $::cases $name.lib] zi_mq_inv_1 A 1.48e-9
}

proc slews {name} {
    liberty_timing::table_slews [file join $::cases $name.lib] zi_mq_inv_1 Y {1.48e-9 14.8e-9} {1e-15 14e-15}
}

proc rounded {values} {
    lmap value $values {format %.6g $value}
}

test bench_liberty_timing-1.1 {the setup tables give each edge at 1.48 ns} -body {
    set table [setups good]
    rounded [list [dict get $table {A rise}] [dict get $table {A fall}]]
} -result {1.05708e-09 1.58263e-09}

test bench_liberty_timing-1.2 {the VPHI arc gives each transition at both slews and loads} -body {
    set table [slews good]
    rounded [lmap key {{rise 1.48e-9 1e-15} {rise 14.8e-9 1e-15} {fall 1.48e-9 14e-15} {fall 14.8e-9 14e-15}} {
        dict get $table $key
    }]
} -result {5.856e-10 1.13183e-08 8.707e-10 2.69e-09}

test bench_liberty_timing-1.3 {a missing Liberty fails} -body {
    setups no_such_corner
} -returnCodes error -match glob -result {specify: no Liberty *no_such_corner.lib}

test bench_liberty_timing-1.4 {a Liberty without the cell fails} -body {
    setups other_cell
} -returnCodes error -match glob -result {specify: no cell zi_mq_inv_1 in *other_cell.lib}

test bench_liberty_timing-1.5 {an input without setup fails} -body {
    setups no_setup
} -returnCodes error -match glob -result {liberty_timing: no setup of A rise for zi_mq_inv_1 in *no_setup.lib}

test bench_liberty_timing-1.6 {a setup without its fall table fails} -body {
    setups no_fall_constraint
} -returnCodes error -match glob -result {specify: no fall_constraint in the setup_falling timing of A of zi_mq_inv_1}

test bench_liberty_timing-1.7 {an output without a VPHI arc fails} -body {
    slews no_vphi_arc
} -returnCodes error -match glob -result {liberty_timing: no VPHI arc on Y of zi_mq_inv_1 in *}

test bench_liberty_timing-1.8 {a VPHI arc without fall_transition fails} -body {
    slews no_fall_transition
} -returnCodes error -match glob -result {liberty_timing: no fall_transition on the VPHI arc of zi_mq_inv_1 in *}

test bench_liberty_timing-1.9 {a garbled entry fails} -body {
    slews garbled_entry
} -returnCodes error -result {specify: 'four' in a Liberty table is not a number}

test bench_liberty_timing-1.10 {a Liberty cut off inside the cell fails} -body {
    slews truncated
} -returnCodes error -match glob -result {specify: expected *}

test bench_liberty_timing-1.11 {a slew off the index fails} -body {
    liberty_timing::table_slews [file join $cases good.lib] zi_mq_inv_1 Y {2.95e-9} {1e-15}
} -returnCodes error -result {specify: template delay_2x2 has no index point 2.95, 0.001}

# 5 percent of the simulated value, or 2 ps below 40 ps
test bench_liberty_timing-2.1 {a table 5 percent under the setup just passes} -body {
    expr {[liberty_timing::miss 1.0e-9 1.0526e-9 over] <= 0.05}
} -result 1

test bench_liberty_timing-2.2 {a table just past 5 percent under the setup misses} -body {
    expr {[liberty_timing::miss 1.0e-9 1.0530e-9 over] > 0.05}
} -result 1

test bench_liberty_timing-2.3 {below 40 ps, 1.9 ps under passes and 2.1 ps misses} -body {
    list [expr {[liberty_timing::miss 28.1e-12 30e-12 over] <= 0.05}] \
        [expr {[liberty_timing::miss 27.9e-12 30e-12 over] > 0.05}]
} -result {1 1}

test bench_liberty_timing-2.4 {a table above the setup is no miss one way and a miss both ways} -body {
    list [expr {[liberty_timing::miss 3.0e-9 1.5e-9 over] < 0}] \
        [format %.3f [liberty_timing::miss 3.0e-9 1.5e-9 both]]
} -result {1 1.000}

test bench_liberty_timing-2.5 {a negative setup is held to its magnitude} -body {
    format %.4f [liberty_timing::miss -1.0e-9 -0.9e-9 both]
} -result 0.1111

# side states and loads
set jobs {
    setup_A_fall_B0_light {A fall 1e-15}
    setup_A_fall_B1_light {A fall 1e-15}
    setup_A_fall_B0_heavy {A fall 9e-15}
    setup_A_fall_B1_heavy {A fall 9e-15}
}

test bench_liberty_timing-3.1 {the worst side state is the greater, in both orders} -body {
    set first [liberty_timing::worst_setups $jobs {
        setup_A_fall_B0_light {p0 {setup 1.2e-9}} setup_A_fall_B1_light {p0 {setup 1.3e-9}}
        setup_A_fall_B0_heavy {p0 {setup 3.1e-9}} setup_A_fall_B1_heavy {p0 {setup 2.9e-9}}}]
    set second [liberty_timing::worst_setups $jobs {
        setup_A_fall_B0_light {p0 {setup 1.3e-9}} setup_A_fall_B1_light {p0 {setup 1.2e-9}}
        setup_A_fall_B0_heavy {p0 {setup 2.9e-9}} setup_A_fall_B1_heavy {p0 {setup 3.1e-9}}}]
    list [dict get $first {A fall 1e-15}] [dict get $first {A fall 9e-15}] \
        [dict get $second {A fall 1e-15}] [dict get $second {A fall 9e-15}]
} -result {1.3e-9 3.1e-9 1.3e-9 3.1e-9}

test bench_liberty_timing-3.2 {a search without a result fails} -body {
    liberty_timing::worst_setups $jobs {
        setup_A_fall_B0_light {p0 {setup 1.2e-9}} setup_A_fall_B1_light {p0 {setup 1.3e-9}}
        setup_A_fall_B0_heavy {p0 {}} setup_A_fall_B1_heavy {p0 {setup 2.9e-9}}}
} -returnCodes error -result {liberty_timing: no setup from setup_A_fall_B0_heavy}

proc figures {table worst} {
    set figures [liberty_timing::setup_figures $table $worst {1e-15 9e-15}]
    dict map {kind pairs} $figures {format %.4f [lindex [sine::greatest $pairs] 0]}
}

test bench_liberty_timing-3.3 {a table at the light setup misses the heavy one} -body {
    figures {{A fall} 1.5e-9} {{A fall 1e-15} 1.5e-9 {A fall 9e-15} 3.0e-9}
} -result {light 0.0000 heavy 0.5000 fit 0.5000} -output {*} -match glob

test bench_liberty_timing-3.4 {the fit takes the worse load in either order} -body {
    list [figures {{A fall} 3.0e-9} {{A fall 1e-15} 1.5e-9 {A fall 9e-15} 3.0e-9}] \
        [figures {{A fall} 3.0e-9} {{A fall 1e-15} 3.0e-9 {A fall 9e-15} 1.5e-9}]
} -result {{light -1.0000 heavy 0.0000 fit 0.0000} {light 0.0000 heavy -1.0000 fit 0.0000}} -output {*} -match glob

test bench_liberty_timing-3.5 {the greatest miss over the entries is taken in either order} -body {
    list [figures {{A fall} 1.0e-9 {A rise} 1.0e-9} {{A fall 1e-15} 1.0e-9 {A fall 9e-15} 2.0e-9
            {A rise 1e-15} 1.0e-9 {A rise 9e-15} 1.1e-9}] \
        [figures {{A fall} 1.0e-9 {A rise} 1.0e-9} {{A fall 1e-15} 1.0e-9 {A fall 9e-15} 1.1e-9
            {A rise 1e-15} 1.0e-9 {A rise 9e-15} 2.0e-9}]
} -result {{light 0.0000 heavy 0.5000 fit 0.5000} {light 0.0000 heavy 0.5000 fit 0.5000}} -output {*} -match glob

test bench_liberty_timing-3.6 {a setup missing at one load fails} -body {
    figures {{A fall} 1.5e-9} {{A fall 1e-15} 1.5e-9}
} -returnCodes error -result {liberty_timing: no setup of A fall at 9 fF}

# Transitions of two instances of each edge at one point, against a table
set deck {tags {t0 {old {A 1} new {A 0} value 1} t1 {old {A 0} new {A 1} value 0}
    t2 {old {A 1} new {A 0} value 1} t3 {old {A 0} new {A 1} value 0}}}
set table {{rise 1.48e-9 1e-15} 1.0e-9 {fall 1.48e-9 1e-15} 0.5e-9}

proc slew_misses {values} {
    set saved $liberty_timing::slews
    set liberty_timing::slews {1.48e-9}
    set misses [liberty_timing::slew_figures $::deck $values $::table {1e-15}]
    set liberty_timing::slews $saved
    lmap pair $misses {list [format %.4f [lindex $pair 0]] [lindex $pair 1]}
}

test bench_liberty_timing-4.1 {each edge takes its slowest instance, in either order} -body {
    list [slew_misses {p0 {slew_t0 1.2e-9 slew_t1 0.5e-9 slew_t2 1.0e-9 slew_t3 0.4e-9}}] \
        [slew_misses {p0 {slew_t0 1.0e-9 slew_t1 0.4e-9 slew_t2 1.2e-9 slew_t3 0.5e-9}}]
} -result [list [list {0.1667 {rise at 1.48 ns and 1 fF}} {0.0000 {fall at 1.48 ns and 1 fF}}] \
    [list {0.1667 {rise at 1.48 ns and 1 fF}} {0.0000 {fall at 1.48 ns and 1 fF}}]] -output {*} -match glob

test bench_liberty_timing-4.2 {a transition 5 percent off passes and one just past misses} -body {
    set inside [slew_misses {p0 {slew_t0 1.0526e-9 slew_t1 0.5e-9 slew_t2 1.0e-9 slew_t3 0.4e-9}}]
    set past [slew_misses {p0 {slew_t0 1.0530e-9 slew_t1 0.5e-9 slew_t2 1.0e-9 slew_t3 0.4e-9}}]
    list [expr {[lindex $inside 0 0] <= 0.05}] [expr {[lindex $past 0 0] > 0.05}]
} -result {1 1} -output {*} -match glob

cleanupTests
