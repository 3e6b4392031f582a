# Slew thresholds of the characteriser on drawn waveforms, against hand figures

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {queue measure decks mqserl} {
    source [file join $root char $part.tcl]
}

# Slews of outputs drawn as pwl sources, each {tag value points}, measured
# from 10 ns, where VPHI starts to rise
proc slews {outputs} {
    set dir [makeDirectory char_slew]
    runqueue::prepare $dir
    set text "* drawn output edges\n"
    append text "vvphi vphi 0 pwl(0 0 10n 0 21n 1.8)\n"
    set names {}
    foreach output $outputs {
        lassign $output tag value points
        append text "v$tag y_$tag 0 pwl($points)\n"
        append text "r$tag y_$tag 0 1meg\n"
        lappend names slew_$tag
    }
    append text ".control\n"
    append text "tran 1p 30n 0 5p\n"
    foreach output $outputs {
        lassign $output tag value
        append text [mqserl::edge_measures p0 $tag vphi 0.9 rise y_$tag $value 10e-9]
    }
    append text ".endc\n.end\n"
    set chan [open [file join $dir slew.sp] w]
    puts -nonewline $chan $text
    close $chan
    set outcome [runqueue::run [list [list slew $dir slew.sp]] 1]
    lassign [dict get $outcome slew] status log
    if {$status ne "ok"} {
        error $status
    }
    set values [dict get [measure::read $log p0 $names] p0]
    return [lmap name $names {format %.4f [expr {[dict get $values $name] * 1e9}]}]
}

# Held at start from 0 to 10 ns, creeping by creep to 19 ns, then a
# straight ramp to rail by 21 ns
proc held {start creep rail} {
    set top [expr {$start + $creep}]
    return "0 $start 10n $start 19n $top 21n $rail 30n $rail"
}

test char_slew-1.1 {a low start times 0.18 to 1.62 V of the ramp} -body {
    # (1.62 - 0.18) / (1.8 - 0.02) of 2 ns
    slews [list [list a 1 [held 0.02 0 1.8]]]
} -result 1.6180

test char_slew-1.2 {a start within 90 mV of 0.18 V times from 90 mV over it} -body {
    # (1.62 - 0.24) / (1.8 - 0.15) of 2 ns
    slews [list [list a 1 [held 0.15 0 1.8]]]
} -result 1.6727

test char_slew-1.3 {a held high over vdd times 1.62 to 0.18 V} -body {
    # (1.62 - 0.18) / 1.9 of 2 ns
    slews [list [list a 0 [held 1.9 0 0]]]
} -result 1.5158

test char_slew-1.4 {a held high near 1.62 V times from 90 mV under it} -body {
    # (1.56 - 0.18) / 1.65 of 2 ns
    slews [list [list a 0 [held 1.65 0 0]]]
} -result 1.6727

# zi_mq_nand2_1 at tt 27 C, 14.8 ns and 1 fF started at 0.1838 V, where
# 0.1789 V took the other threshold rule and gave a slew 20 percent longer
test char_slew-2.1 {starts either side of 0.18 V give slews within 1 percent} -body {
    lassign [slews [list [list a 1 [held 0.1789 0.015 1.8]] [list b 1 [held 0.1838 0.015 1.8]]]] under over
    expr {abs($under - $over) / $over < 0.01 ? "ok" : "$under against $over"}
} -result ok

test char_slew-2.2 {starts either side of 90 mV give slews within 0.2 percent} -body {
    lassign [slews [list [list a 1 [held 0.089 0 1.8]] [list b 1 [held 0.091 0 1.8]]]] under over
    expr {abs($under - $over) / $over < 0.002 ? "ok" : "$under against $over"}
} -result ok

test char_slew-2.3 {creep of 15 mV before the edge is not timed} -body {
    # (1.62 - 0.263) / (1.8 - 0.188) of 2 ns, on the ramp alone
    slews [list [list a 1 [held 0.173 0.015 1.8]]]
} -result 1.6836

cleanupTests
