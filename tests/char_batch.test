# Batches of grid points, the slowest-state table and the run profile

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {queue measure config edges decks mqserl liberty specify} {
    source [file join $root char $part.tcl]
}
source [file join $root char characterise.tcl]
set cases [file join $root tests cases char batch]
set scratch [file join [temporaryDirectory] char_batch]

proc read_case {name} {
    set chan [open [file join $::cases $name] r]
    set text [read $chan]
    close $chan
    return $text
}

# A diode clamp whose Newton iterations fail when k is negative
proc clamp_deck {factors} {
    set blocks {}
    set points {}
    foreach factor $factors {
        set point p[llength $points]
        lappend points $point
        lappend blocks "alterparam k=$factor\nreset\n[mqserl::transient 20e-9 0.1e-9 200]meas tran va find v(a) at=10n\necho \"result $point va \$&va\"\ndestroy all\n"
    }
    return [mqserl::batch [read_case clamp.sp] "" $blocks "" $points va {}]
}

# batches

test char_batch-1.1 {a batch whose second point fails runs again point by point} -body {
    file delete -force $scratch
    set deck [clamp_deck {1 -1 2}]
    set reading [dict get [characterise::run_batches [list [list clamp $scratch $deck]] 2] clamp]
    list [dict keys [dict get $reading values]] [llength [dict get $reading failures]] \
        [string match "p1 alone: *" [lindex [dict get $reading failures] 0]] \
        [file isdirectory [file join $scratch p2]]
} -result {{p0 p2} 1 1 1}

test char_batch-1.2 {the other points keep the figures of the batch} -body {
    file delete -force $scratch
    set whole [dict get [characterise::run_batches [list [list clamp $scratch [clamp_deck {1 2}]]] 2] clamp]
    file delete -force $scratch
    set split [dict get [characterise::run_batches [list [list clamp $scratch [clamp_deck {1 -1 2}]]] 2] clamp]
    list [expr {[dict get $whole values p0 va] == [dict get $split values p0 va]}] \
        [expr {[dict get $whole values p1 va] == [dict get $split values p2 va]}]
} -result {1 1}

test char_batch-1.3 {a batch that passes runs once} -body {
    file delete -force $scratch
    set reading [dict get [characterise::run_batches [list [list clamp $scratch [clamp_deck {1 2}]]] 2] clamp]
    list [dict get $reading failures] [dict get $reading runs] [file exists [file join $scratch p0]] \
        [lrange [dict get $reading profile] 0 0]
} -result {{} 2 0 2}

test char_batch-1.4 {a point alone keeps the control lines before the points} -body {
    set deck [dict create head "* t\n" prelude "let runs = 0\n" blocks {"a\n" "b\n"} tail "c\n"]
    deck::compose $deck 1
} -result "* t\n.control\nlet runs = 0\nb\nc\n.endc\n.end\n"

test char_batch-1.5 {a point past the batch fails} -body {
    deck::compose [dict create head "" prelude "" blocks {"a\n"} tail ""] 1
} -returnCodes error -result {deck: no point 1 in a deck of 1}

# constraint seeds

test char_batch-2.1 {a constraint entry is guessed from the entries before it} -body {
    list [mqserl::seed 0 3] [mqserl::seed 1 3] [mqserl::seed 3 3] [mqserl::seed 4 3]
} -result {{} {{seeded_0 = 1} found_0 0.1e-9 0.25} {{seeded_0 = 1} found_0 0.1e-9 0.25} {{seeded_3 + seeded_1 + seeded_0 = 3} {found_3 + found_1 - found_0} 30e-12 0.03}}

# slowest-state table

# two arc decks of one pin and edge, and two constraint decks of one pin
proc setter_case {first second early late} {
    set decks [dict create \
        input_a0 [dict create tags {a0 {pin A value 1}}] \
        input_a1 [dict create tags {a1 {pin A value 1}}] \
        setup_A_rise_B0 [dict create tags {}] \
        setup_A_rise_B1 [dict create tags {}]]
    set results [dict create \
        input_a0 [dict create p0 [dict create delay_a0 $first slew_a0 1e-10]] \
        input_a1 [dict create p0 [dict create delay_a1 $second slew_a1 2e-10]] \
        setup_A_rise_B0 [dict create p0 [dict create setup $early]] \
        setup_A_rise_B1 [dict create p0 [dict create setup $late]]]
    characterise::setters [dict create inputs A] $decks $results
}

test char_batch-3.1 {the slower instance sets a delay, in either order} -body {
    list [setter_case 3e-10 2e-10 1e-9 1e-9] [setter_case 2e-10 3e-10 1e-9 1e-9]
} -result [list \
    {input_a0 p0 input_a1 p0 setup_A_rise_B0 p0 setup_A_rise_B1 p0} \
    {input_a1 p0 setup_A_rise_B0 p0 setup_A_rise_B1 p0}]

test char_batch-3.2 {a constraint within the search resolution of the worst counts} -body {
    list [setter_case 1e-10 1e-10 1.0e-9 1.0019e-9] [setter_case 1e-10 1e-10 1.0e-9 1.0021e-9] \
        [setter_case 1e-10 1e-10 1.0021e-9 1.0e-9]
} -result [list \
    {input_a0 p0 input_a1 p0 setup_A_rise_B0 p0 setup_A_rise_B1 p0} \
    {input_a0 p0 input_a1 p0 setup_A_rise_B1 p0} \
    {input_a0 p0 input_a1 p0 setup_A_rise_B0 p0}]

test char_batch-3.3 {instances sharing a deck count by their slowest} -body {
    set decks [dict create vphi_all [dict create tags {t0 {value 1} t1 {value 1}}] \
        setup_A_rise [dict create tags {}]]
    set results [dict create \
        vphi_all [dict create p0 [dict create delay_t0 3e-10 slew_t0 1e-10 delay_t1 1e-10 slew_t1 1e-10] \
            p1 [dict create delay_t0 1e-10 slew_t0 1e-10 delay_t1 3e-10 slew_t1 1e-10]] \
        setup_A_rise [dict create p0 [dict create setup 1e-9] p1 [dict create setup 1e-9]]]
    characterise::setters [dict create inputs A] $decks $results
} -result {vphi_all {p0 p1} setup_A_rise {p0 p1}}

test char_batch-3.4 {a table is read back as written} -body {
    file mkdir $scratch
    set file [file join $scratch cell.slowest]
    set stamp [string repeat ab 32]
    characterise::write_slowest $file cell [dict create tt_027C_1v80 \
        [dict create stamp $stamp points {input_a0 {p0 p3} setup_A_rise {p1}}]]
    characterise::read_slowest $file
} -result [list tt_027C_1v80 [list stamp [string repeat ab 32] points {input_a0 {p0 p3} setup_A_rise p1}]]

test char_batch-3.5 {a cell without a table has none} -body {
    characterise::read_slowest [file join $cases nothing.slowest]
} -result {}

test char_batch-3.6 {a garbled point fails} -body {
    characterise::read_slowest [file join $cases bad_point.slowest]
} -returnCodes error -match glob -result {characterise: garbled point 'q3' on line 2 of *}

test char_batch-3.7 {a short stamp fails} -body {
    characterise::read_slowest [file join $cases short_stamp.slowest]
} -returnCodes error -match glob -result {characterise: garbled stamp on line 1 of *}

test char_batch-3.8 {a corner with points and no stamp fails} -body {
    characterise::read_slowest [file join $cases no_stamp.slowest]
} -returnCodes error -match glob -result {characterise: * gives tt_027C_1v80 no stamp or no points}

# pruning

proc pruning_decks {} {
    set decks [dict create]
    foreach job {input_a0 input_a1 setup_A_rise energy_all capacitance} {
        dict set decks $job [mqserl::batch "* $job\n" "" {"x0\n" "x1\n" "x2\n"} "" {p0 p1 p2} v {}]
    }
    return $decks
}

test char_batch-4.1 {only the points of the table run, and timing decks it leaves out are dropped} -body {
    set pruned [characterise::prune [pruning_decks] {input_a0 {p0 p2} setup_A_rise p1}]
    list [dict keys $pruned] [dict get $pruned input_a0 points] [dict get $pruned input_a0 runs] \
        [dict get $pruned setup_A_rise text] [dict get $pruned energy_all points]
} -result [list {input_a0 setup_A_rise energy_all capacitance} {p0 p2} 2 \
    "* setup_A_rise\n.control\nx1\n.endc\n.end\n" {p0 p1 p2}]

test char_batch-4.2 {a table naming a point the deck lacks fails} -body {
    characterise::prune [pruning_decks] {input_a0 {p0 p7}}
} -returnCodes error -result {characterise: the slowest-state table names p7, which input_a0 lacks}

test char_batch-4.3 {the stamp follows the netlist and not its path} -body {
    file mkdir [file join $scratch one] [file join $scratch two]
    foreach {dir text} {one "M1 a b c d n\n" two "M1 a b c d n\n"} {
        set chan [open [file join $scratch $dir cell.spice] w]
        puts -nonewline $chan $text
        close $chan
    }
    set decks [dict create vphi_all [dict create text ".include \"x\"\nv1 a 0 1\n"]]
    set one [characterise::stamp [dict create netlist [file join $scratch one cell.spice]] $decks]
    set two [characterise::stamp [dict create netlist [file join $scratch two cell.spice]] $decks]
    set chan [open [file join $scratch two cell.spice] a]
    puts $chan "C1 a 0 1f"
    close $chan
    set three [characterise::stamp [dict create netlist [file join $scratch two cell.spice]] $decks]
    list [expr {$one eq $two}] [expr {$one eq $three}]
} -result {1 0}

# profile

test char_batch-5.1 {the profile counts transients, simulated time and time points} -body {
    characterise::profile [file join $cases profile.txt]
} -result {2 2e-8 1500}

file delete -force $scratch
cleanupTests
