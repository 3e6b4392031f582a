# Energy integrator of the characteriser against a hand calculation

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {queue measure decks mqserl} {
    source [file join $root char $part.tcl]
}

# A plain RC charged and discharged by one period of a sine from 0 to vdd.
# Each half period is a half-cosine ramp of duration T, which dissipates
# (pi^2/8)(RC/T)CV^2 when RC is much shorter than T.
proc rc_energy {resistance capacitance period} {
    set dir [makeDirectory char_energy]
    runqueue::prepare $dir
    set text "* RC charged by a sine\n"
    append text "vs in 0 sin(0.9 0.9 [expr {1.0 / $period}] 0 0 -90)\n"
    append text "r1 in out $resistance\n"
    append text "c1 out 0 $capacitance\n"
    append text ".control\n"
    append text "tran [expr {$period / 10000.0}] [expr {1.01 * $period}] 0 [expr {$period / 2000.0}]\n"
    append text [mqserl::energy_lines loss {vs in} 0 $period]
    append text "echo \"result p0 loss \$&loss\"\n"
    append text ".endc\n.end\n"
    set chan [open [file join $dir rc.sp] w]
    puts -nonewline $chan $text
    close $chan
    set outcome [runqueue::run [list [list rc $dir rc.sp]] 1]
    lassign [dict get $outcome rc] status log
    if {$status ne "ok"} {
        error $status
    }
    return [dict get [measure::read $log p0 loss] p0 loss]
}

proc hand {resistance capacitance period} {
    set pi [expr {acos(-1)}]
    set ramp [expr {$period / 2.0}]
    return [expr {2 * $pi * $pi / 8.0 * $resistance * $capacitance / $ramp * $capacitance * 1.8 * 1.8}]
}

test char_energy-1.1 {drawn less returned over a period matches the hand figure within 3 percent} -body {
    set simulated [rc_energy 1000 100e-15 20e-9]
    set ratio [expr {$simulated / [hand 1000 100e-15 20e-9]}]
    expr {$ratio > 0.97 && $ratio < 1.03 ? "ok" : "ratio $ratio"}
} -result ok

test char_energy-1.2 {the loss falls as the period grows, as RC/T says} -body {
    set fast [rc_energy 1000 100e-15 20e-9]
    set slow [rc_energy 1000 100e-15 40e-9]
    set ratio [expr {$fast / $slow}]
    expr {$ratio > 1.94 && $ratio < 2.06 ? "ok" : "ratio $ratio"}
} -result ok

cleanupTests
