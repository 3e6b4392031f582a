# Characterisation decks of MQSERL cells, modelled as latches open while VPHI is high

namespace eval mqserl {
    # preset events: open cell settles, closes, inputs move, and the measured edge starts
    variable close_at 4.5e-9
    variable move_at 9e-9
    variable start_at 13.5e-9
    variable settle 20e-9
    # least time before a constraint probe's first edge can start
    variable lead 5e-9
    # Time from an input arc's last preset event to its measured edge. Open
    # at ss -40 C with A at the stated low, zi_mq_inv_1 still holds
    # max_capacitance below mid-swing 5 ns after A falls.
    variable preset_hold 15e-9
    # Least steps of an input arc run. One instance alone takes no steps of
    # others, so a slow edge needs more of its own.
    variable run_steps 2000
    # least distance of a slew's first threshold from the output's start
    # level, as a share of vdd
    variable creep_margin 0.05
    # a held level within this share of vdd of its reference is taken as captured
    variable capture_share 0.1
    # least width of a constraint search, and most steps it may take
    variable search_resolution 2e-12
    variable search_steps 40
}

proc mqserl::nets {cell suffix overrides} {
    set nets [dict create VPHI vphi VPHIB vphib VPWR vpwr VGND vgnd]
    foreach pin [dict get $cell inputs] {
        dict set nets $pin [string tolower $pin]_$suffix
    }
    dict set nets [dict get $cell output] y_$suffix
    return [dict merge $nets $overrides]
}

# Title and includes of a deck. A bench under signoff gives the corner's own
# header in the cell as header, which then stands for our model list.
proc mqserl::head {cell title} {
    if {[dict exists $cell header]} {
        return "* $title\n[dict get $cell header]"
    }
    return [deck::header $title [dict get $cell corner] [dict get $cell netlist]]
}

proc mqserl::supplies {} {
    return "vvpwr vpwr 0 $::deck::vdd\nvvgnd vgnd 0 0\n"
}

# One transient with its profile lines: the simulated time and the time
# points that ngspice took
proc mqserl::transient {stop resolution steps} {
    set text "[deck::tran $stop $resolution $steps]\n"
    append text "echo \"profile [deck::number $stop]\"\n"
    append text "rusage tranpoints\n"
    return $text
}

proc mqserl::preset_duration {cell} {
    return [deck::number [edge::duration [dict get $cell waveform] $::deck::preset_slew]]
}

# VPHI and VPHIB as complementary pwl sources, VPHI starting at start
proc mqserl::clock_pair {cell suffix start edges} {
    set waveform [dict get $cell waveform]
    set vdd $::deck::vdd
    set complement {}
    foreach edge $edges {
        lassign $edge center duration from to
        lappend complement [list $center $duration [expr {$vdd - $from}] [expr {$vdd - $to}]]
    }
    set text [edge::source $waveform vvphi$suffix vphi$suffix 0 $start $edges]\n
    append text [edge::source $waveform vvphib$suffix vphib$suffix 0 [expr {$vdd - $start}] $complement]\n
    return $text
}

# Input transitions that change the output, as {old new} vector pairs
proc mqserl::transitions {cell} {
    set pairs {}
    set vectors [deck::vectors [dict get $cell inputs]]
    foreach old $vectors {
        foreach new $vectors {
            if {[deck::evaluate [dict get $cell function] $old]
                    != [deck::evaluate [dict get $cell function] $new]} {
                lappend pairs [list $old $new]
            }
        }
    }
    return $pairs
}

# Side states in which one pin toggles the output: {pin side} pairs
proc mqserl::sensitising {cell} {
    set result {}
    set inputs [dict get $cell inputs]
    foreach pin $inputs {
        set others [lsearch -all -inline -exact -not $inputs $pin]
        foreach side [deck::vectors $others] {
            set low [deck::evaluate [dict get $cell function] [dict merge $side [dict create $pin 0]]]
            set high [deck::evaluate [dict get $cell function] [dict merge $side [dict create $pin 1]]]
            if {$low != $high} {
                lappend result [list $pin $side]
            }
        }
    }
    return $result
}

proc mqserl::direction {value} {
    return [expr {$value ? "rise" : "fall"}]
}

# Delay to the 50 percent point, and slew between 10 and 90 percent of vdd.
# A held output creeps by leakage and coupling before its edge, so the first
# threshold stays at least creep_margin of vdd beyond the start level. It
# moves with the start level without a step, and no slew times the creep.
proc mqserl::edge_measures {point tag trigger trigger_level trigger_direction output value start} {
    variable creep_margin
    set vdd $::deck::vdd
    set sense [direction $value]
    set start [deck::number $start]
    set margin [deck::number [expr {$creep_margin * $vdd}]]
    set first [deck::number [expr {$value ? 0.1 * $vdd : 0.9 * $vdd}]]
    set second [deck::number [expr {$value ? 0.9 * $vdd : 0.1 * $vdd}]]
    set text ""
    append text "meas tran d_$tag trig v($trigger) val=$trigger_level $trigger_direction=1 td=$start\
        targ v($output) val=[expr {$vdd / 2.0}] $sense=1 td=$start\n"
    append text "meas tran y0_$tag find v($output) at=$start\n"
    if {$value} {
        append text "let l1_$tag = max($first, y0_$tag + $margin)\n"
    } else {
        append text "let l1_$tag = min($first, y0_$tag - $margin)\n"
    }
    append text "meas tran t1_$tag when v($output)=\$&l1_$tag $sense=1 td=$start\n"
    append text "meas tran t2_$tag when v($output)=$second $sense=1 td=$start\n"
    append text "let s_$tag = t2_$tag - t1_$tag\n"
    append text "echo \"result $point delay_$tag \$&d_$tag\"\n"
    append text "echo \"result $point slew_$tag \$&s_$tag\"\n"
    return $text
}

proc mqserl::grid_points {first second} {
    set points {}
    foreach a $first {
        foreach b $second {
            lappend points [list $a $b]
        }
    }
    return $points
}

# Each builder takes the cell dict of char/characterise.tcl and returns the
# deck text, the points and measure names that it echoes, and its runs.

# VPHI rising to the output. The cell evaluates the old vector while open,
# is closed by a sharp VPHI edge, its inputs move to the new vector, and VPHI
# rises with the table slew. The held output creeps by leakage, so the cell
# is held for half the edge's duration more on slower edges, as under a sine.
proc mqserl::vphi_deck {cell slews loads} {
    variable close_at
    variable move_at
    variable start_at
    variable settle
    set waveform [dict get $cell waveform]
    set preset [preset_duration $cell]
    set vdd $::deck::vdd

    set text [head $cell "[dict get $cell name] VPHI arcs at [dict get $cell corner name]"]
    append text ".param dv=1n cl=1f\n"
    append text [supplies]
    append text [clock_pair $cell "" $vdd [list \
        [list $close_at $preset $vdd 0] \
        [list "$start_at+dv" dv 0 $vdd]]]

    set tags {}
    set index 0
    foreach pair [transitions $cell] {
        lassign $pair old new
        set value [deck::evaluate [dict get $cell function] $new]
        foreach history {held} {
            set tag t$index
            incr index
            set nets [nets $cell $tag {}]
            foreach pin [dict get $cell inputs] {
                set from [deck::level [dict get $cell levels] $pin [dict get $old $pin]]
                set to [deck::level [dict get $cell levels] $pin [dict get $new $pin]]
                set edges {}
                if {$from != $to} {
                    lappend edges [list $move_at $preset $from $to]
                }
                append text [edge::source $waveform v[dict get $nets $pin] [dict get $nets $pin] 0 $from $edges]\n
            }
            append text [deck::instance x$tag [dict get $cell name] [dict get $cell ports] $nets]\n
            append text "c$tag y_$tag 0 'cl'\n"
            lappend tags $tag [list old $old new $new value $value history $history]
        }
    }
    append text $::deck::options\n

    set points {}
    set blocks {}
    foreach point [grid_points $slews $loads] {
        lassign $point slew load
        set duration [edge::duration $waveform $slew]
        set name p[llength $points]
        lappend points $name
        set block "alterparam dv=[deck::number $duration]\n"
        append block "alterparam cl=[deck::number $load]\n"
        append block "reset\n"
        set start [expr {$start_at + $duration / 2.0}]
        append block [edge_transient [expr {$start + $duration + $settle}] $duration 500]
        foreach {tag meaning} $tags {
            append block [edge_measures $name $tag vphi [expr {$vdd / 2.0}] rise \
                y_$tag [dict get $meaning value] $start]
        }
        append block "destroy all\n"
        lappend blocks $block
    }

    return [batch $text "" $blocks "" $points [edge_names $tags] $tags]
}

# Transient of a deck that times one edge, in steps of at most a fiftieth of
# the edge and a given share of the run
proc mqserl::edge_transient {stop duration steps} {
    return [transient $stop [expr {max($duration / 50.0, 5e-12)}] $steps]
}

# A deck as its parts: the circuit, the control lines before the points, one
# block for each point and the lines after them. Each block runs on its own,
# so a failed batch can be run again one point to a deck.
proc mqserl::batch {head prelude blocks tail points names tags} {
    set deck [dict create head $head prelude $prelude blocks $blocks tail $tail \
        points $points names $names tags $tags runs [llength $blocks]]
    dict set deck text [deck::compose $deck]
    return $deck
}

proc mqserl::edge_names {tags} {
    set names {}
    foreach {tag meaning} $tags {
        lappend names delay_$tag slew_$tag
    }
    return $names
}

# Instances of the input arcs, as tag -> meaning: each sensitised pin and
# side state, in two histories of the cell (open throughout, and closed and
# opened again), with the pin falling and rising. The table takes the slower
# history. Each measured edge starts preset_hold after the last preset event
# of its history.
proc mqserl::input_instances {cell} {
    variable close_at
    variable move_at
    variable preset_hold
    set starts [dict create open [expr {$close_at + $preset_hold}] reopened [expr {$move_at + $preset_hold}]]
    set instances [dict create]
    foreach sensitised [sensitising $cell] {
        lassign $sensitised pin side
        foreach history {open reopened} {
            foreach value {0 1} {
                set new [dict merge $side [dict create $pin $value]]
                dict set instances a[dict size $instances] [dict create pin $pin side $side \
                    history $history input $value value [deck::evaluate [dict get $cell function] $new] \
                    start [dict get $starts $history]]
            }
        }
    }
    return $instances
}

# Input to output while VPHI is high, for the given instances of
# input_instances. Instances that share a transient share its time steps,
# so each history costs the steps of the other too.
proc mqserl::input_deck {cell slews loads instances} {
    variable close_at
    variable move_at
    variable settle
    variable run_steps
    set waveform [dict get $cell waveform]
    set preset [preset_duration $cell]
    set vdd $::deck::vdd
    set levels [dict get $cell levels]

    set text [head $cell "[dict get $cell name] input arcs at [dict get $cell corner name]"]
    append text ".param da=1n cl=1f\n"
    append text [supplies]

    set tags {}
    set last_start 0
    dict for {tag meaning} $instances {
        dict with meaning {}
        set old [dict merge $side [dict create $pin [expr {1 - $input}]]]
        set new [dict merge $side [dict create $pin $input]]
        set last_start [expr {max($last_start, $start)}]
        set nets [nets $cell $tag [dict create VPHI vphi_$tag VPHIB vphib_$tag]]

        switch $history {
            open {
                set clock {}
                set first $new
                set moves [list $close_at]
            }
            reopened {
                set clock [list [list $close_at $preset $vdd 0] [list $move_at $preset 0 $vdd]]
                set first $old
                set moves {}
            }
        }
        append text [clock_pair $cell _$tag $vdd $clock]

        foreach other [dict get $cell inputs] {
            set edges {}
            set level [deck::level $levels $other [dict get $first $other]]
            set previous $level
            foreach at $moves {
                set target [deck::level $levels $other [dict get $old $other]]
                if {$target != $previous} {
                    lappend edges [list $at $preset $previous $target]
                    set previous $target
                }
            }
            if {$other eq $pin} {
                set target [deck::level $levels $other $input]
                lappend edges [list "[deck::number $start]+da/2" da $previous $target]
            }
            append text [edge::source $waveform v[dict get $nets $other] \
                [dict get $nets $other] 0 $level $edges]\n
        }
        append text [deck::instance x$tag [dict get $cell name] [dict get $cell ports] $nets]\n
        append text "c$tag y_$tag 0 'cl'\n"
        lappend tags $tag $meaning
    }
    append text $::deck::options\n

    set points {}
    set blocks {}
    foreach point [grid_points $slews $loads] {
        lassign $point slew load
        set duration [edge::duration $waveform $slew]
        set name p[llength $points]
        lappend points $name
        set block "alterparam da=[deck::number $duration]\n"
        append block "alterparam cl=[deck::number $load]\n"
        append block "reset\n"
        append block [edge_transient [expr {$last_start + $duration + $settle}] $duration $run_steps]
        foreach {tag meaning} $tags {
            set pin [dict get $meaning pin]
            lassign [dict get $levels $pin] low high
            append block [edge_measures $name $tag [string tolower $pin]_$tag \
                [deck::number [expr {($low + $high) / 2.0}]] [direction [dict get $meaning input]] \
                y_$tag [dict get $meaning value] [dict get $meaning start]]
        }
        append block "destroy all\n"
        lappend blocks $block
    }

    return [batch $text "" $blocks "" $points [edge_names $tags] $tags]
}

# One probe of a constraint search: simulate at offset $trial and set margin
# to how far the held output lies beyond the capture share of the reference
# towards the other value, so the cell works where margin is zero or less.
# held is the value the output must hold. A level nearer its own rail than
# the reference is no failure: a late move that shares charge can leave the
# reference itself part of the way out.
proc mqserl::probe {stop resolution at held} {
    set tolerance [expr {$::mqserl::capture_share * $::deck::vdd}]
    set away [expr {$held ? "\$yref - yend" : "yend - \$yref"}]
    set text "alterparam off=\$trial\n"
    append text "reset\n"
    append text [transient $stop $resolution 300]
    append text "meas tran yend find v(y_c) at=[deck::number $at]\n"
    append text "let marginv = $away - [deck::number $tolerance]\n"
    append text "set margin = \"\$&marginv\"\n"
    append text "destroy all\n"
    append text "let runs = runs + 1\n"
    return $text
}

# Moves one end of the bracket to the trial just probed. The false-position
# step of the next trial halves the margin of an end that stays put twice,
# which keeps it from creeping (the Illinois rule).
proc mqserl::narrow {} {
    set text "let marginv = \$margin\n"
    append text "if marginv <= 0\n"
    append text " set hi = \$trial\n set high_margin = \$margin\n"
    append text " if \$last = 1\n  let halfv = \$low_margin / 2\n  set low_margin = \"\$&halfv\"\n end\n"
    append text " set last = 1\n"
    append text "else\n"
    append text " set lo = \$trial\n set low_margin = \$margin\n"
    append text " if \$last = -1\n  let halfv = \$high_margin / 2\n  set high_margin = \"\$&halfv\"\n end\n"
    append text " set last = -1\n"
    append text "end\n"
    return $text
}

# Setup or hold of one pin against VPHI falling, by a bracketed search at
# each point of the grid, each search seeded from the last one. kind is setup
# or hold, value is the level the pin moves to and load is the load on the
# output. The held output is the cell's storage node, so a heavier load needs
# an earlier setup and allows an earlier hold.
proc mqserl::constraint_deck {cell kind pin side value vphi_slews input_slews load} {
    variable search_resolution
    variable search_steps
    variable lead
    set waveform [dict get $cell waveform]
    set vdd $::deck::vdd
    set levels [dict get $cell levels]
    set old [dict merge $side [dict create $pin [expr {1 - $value}]]]
    set new [dict merge $side [dict create $pin $value]]
    # a setup reference captures the new vector, a hold reference the old
    set held [deck::evaluate [dict get $cell function] [expr {$kind eq "setup" ? $new : $old}]]

    set text [head $cell "[dict get $cell name] $kind of $pin [direction $value] at [dict get $cell corner name]"]
    append text ".param dv=1n da=1n tv=5n off=0\n"
    append text [supplies]
    append text [clock_pair $cell "" $vdd [list [list tv dv $vdd 0]]]
    set nets [nets $cell c {}]
    foreach input [dict get $cell inputs] {
        set level [deck::level $levels $input [dict get $old $input]]
        set edges {}
        if {$input eq $pin} {
            set center [expr {$kind eq "setup" ? "tv-off" : "tv+off"}]
            lappend edges [list $center da $level [deck::level $levels $input $value]]
        }
        append text [edge::source $waveform v[dict get $nets $input] [dict get $nets $input] 0 $level $edges]\n
    }
    append text [deck::instance xc [dict get $cell name] [dict get $cell ports] $nets]\n
    append text "cc y_c 0 [deck::number $load]\n"
    append text $::deck::options\n

    set prelude "let runs = 0\n"
    set points {}
    set blocks {}
    set number 0
    foreach point [grid_points $vphi_slews $input_slews] {
        lassign $point vphi_slew input_slew
        set dv [edge::duration $waveform $vphi_slew]
        set da [edge::duration $waveform $input_slew]
        # The probes move the pin up to lead before VPHI starts to fall
        # (setup works, hold fails), so no edge starts before time zero.
        set tv [expr {$lead + $da + $dv / 2.0}]
        set stop [expr {$tv + $dv / 2.0 + $da + 3e-9}]
        set at [expr {$stop - 0.1e-9}]
        # The held level is judged, not a crossing time, so the steps may be
        # long against a sharp edge: its pwl corners are breakpoints anyway.
        # They are set by the edges and not by the length of the run, which
        # the lead sets.
        set resolution [expr {max(min($dv, $da) / 100.0, ($dv + 2 * $da + 13e-9) / 400.0, 5e-12)}]
        # The reference moves the pin long before VPHI starts to fall (setup)
        # or long after it has fallen (hold). A late move still shares charge
        # between the held output and the stack, so hold is judged against
        # that late move and not against a pin that never moves.
        if {$kind eq "setup"} {
            set works [expr {$da / 2.0 + $dv / 2.0 + 4e-9}]
            set fails [expr {-($da / 2.0 + $dv / 2.0 + 1e-9)}]
        } else {
            set works [expr {$dv / 2.0 + $da / 2.0 + 1e-9}]
            set fails [expr {-($dv / 2.0 + $da / 2.0 + 4e-9)}]
        }
        set reference $works
        set name p$number
        lappend points $name
        append prelude "let seeded_$number = 0\n"
        set block "alterparam dv=[deck::number $dv]\n"
        append block "alterparam da=[deck::number $da]\n"
        append block "alterparam tv=[deck::number $tv]\n"

        # reference held level
        append block "set trial = [deck::number $reference]\n"
        append block "set yref = 0\n"
        append block [string map {"let marginv" "set yref = \"\$&yend\"\nlet marginv"} [probe $stop $resolution $at $held]]
        append block "set hi = \$trial\nset high_margin = \$margin\nset valid = 1\nset last = 0\n"

        # the bracket must hold: the failing end fails
        append block "set trial = [deck::number $fails]\n"
        append block [probe $stop $resolution $at $held]
        append block "set lo = \$trial\nset low_margin = \$margin\n"
        append block "let marginv = \$margin\nif marginv <= 0\n  set valid = 0\nend\n"

        # narrow the bracket around a guess from the entries found before
        set guess [seed $number [llength $input_slews]]
        if {$guess ne ""} {
            append block "if [lindex $guess 0]\n"
            append block " let guessv = [lindex $guess 1]\n"
            lassign [lrange $guess 2 3] spread share
            foreach sign {+ -} {
                append block " let trialv = guessv $sign ($spread + $share * abs(guessv))\n"
                append block " if trialv > \$lo\n  if trialv < \$hi\n"
                append block "   set trial = \"\$&trialv\"\n"
                append block [probe $stop $resolution $at $held]
                append block [narrow]
                append block "  end\n end\n"
            }
            append block "end\n"
        }

        # false position between the ends, kept a twentieth of the width
        # clear of them, limited by count
        append block "let steps = 0\n"
        append block "while steps < $search_steps\n"
        append block " let width = \$hi - \$lo\n"
        append block " if width <= $search_resolution\n  break\n end\n"
        append block " let trialv = (\$lo * \$high_margin - \$hi * \$low_margin) / (\$high_margin - \$low_margin)\n"
        append block " let guard = max(width / 20, [expr {$search_resolution / 2.0}])\n"
        append block " if trialv < \$lo + guard\n  let trialv = \$lo + guard\n end\n"
        append block " if trialv > \$hi - guard\n  let trialv = \$hi - guard\n end\n"
        append block " set trial = \"\$&trialv\"\n"
        append block [probe $stop $resolution $at $held]
        append block [narrow]
        append block " let steps = steps + 1\n"
        append block "end\n"
        append block "let width = \$hi - \$lo\n"
        append block "if width > $search_resolution\n  set valid = 0\nend\n"
        append block "if \$valid = 1\n"
        append block "  echo \"result $name $kind \$hi\"\n"
        append block "  let found_$number = \$hi\n  let seeded_$number = 1\n"
        append block "else\n  echo \"result $name $kind\"\nend\n"
        lappend blocks $block
        incr number
    }

    set deck [batch $text $prelude $blocks "echo \"result all runs \$&runs\"\n" $points [list $kind] {}]
    dict set deck runs 0
    return $deck
}

# Guess of entry number of a constraint grid with width columns, from the
# entries found before it, as {condition expression spread share} in ngspice,
# or empty. The first probes lie spread plus share of the guess either side of
# it. Beside and above an entry the guess adds the change along the row to
# the entry above, which lands close, else it takes the entry beside or above.
# The condition holds when the entries it reads were found, which in a deck
# of one point they never are.
proc mqserl::seed {number width} {
    set row [expr {$number / $width}]
    set column [expr {$number % $width}]
    set left [expr {$number - 1}]
    set up [expr {$number - $width}]
    set corner [expr {$number - $width - 1}]
    if {$row > 0 && $column > 0} {
        return [list "seeded_$left + seeded_$up + seeded_$corner = 3" \
            "found_$left + found_$up - found_$corner" 30e-12 0.03]
    }
    if {$column > 0} {
        return [list "seeded_$left = 1" found_$left 0.1e-9 0.25]
    }
    if {$row > 0} {
        return [list "seeded_$up = 1" found_$up 0.1e-9 0.25]
    }
    return ""
}

# Charge over swing on every input and on both power clocks, open and closed,
# at the sharpest slew of the index and the least load
proc mqserl::capacitance_deck {cell slew load} {
    variable settle
    set waveform [dict get $cell waveform]
    set vdd $::deck::vdd
    set levels [dict get $cell levels]
    set duration [edge::duration $waveform $slew]
    set up 5e-9
    set down [expr {$up + $duration + 10e-9}]
    set stop [expr {$down + $duration + 10e-9}]

    set text [head $cell "[dict get $cell name] pin capacitance at [dict get $cell corner name]"]
    append text [supplies]
    set tags {}
    set index 0

    # each input moved while the cell is open and while it is closed
    foreach pin [dict get $cell inputs] {
        set others [lsearch -all -inline -exact -not [dict get $cell inputs] $pin]
        foreach side [deck::vectors $others] {
            foreach open {1 0} {
                set tag c$index
                set nets [nets $cell $tag [dict create VPHI vphi_$tag VPHIB vphib_$tag]]
                append text [clock_pair $cell _$tag [expr {$open ? $vdd : 0}] {}]
                foreach input [dict get $cell inputs] {
                    if {$input eq $pin} {
                        lassign [dict get $levels $input] low high
                        set edges [list [list $up $duration $low $high] [list $down $duration $high $low]]
                        set level $low
                    } else {
                        set edges {}
                        set level [deck::level $levels $input [dict get $side $input]]
                    }
                    append text [edge::source $waveform v[dict get $nets $input] \
                        [dict get $nets $input] 0 $level $edges]\n
                }
                append text [deck::instance x$tag [dict get $cell name] [dict get $cell ports] $nets]\n
                append text "c$tag [dict get $nets [dict get $cell output]] 0 [deck::number $load]\n"
                set swing [expr {$high - $low}]
                lappend tags $tag [list pin $pin source v[dict get $nets $pin] swing $swing]
                incr index
            }
        }
    }

    # both power clocks moved together at every input vector
    foreach vector [deck::vectors [dict get $cell inputs]] {
        set tag c$index
        set nets [nets $cell $tag [dict create VPHI vphi_$tag VPHIB vphib_$tag]]
        append text [clock_pair $cell _$tag 0 [list [list $up $duration 0 $vdd] \
            [list $down $duration $vdd 0]]]
        foreach input [dict get $cell inputs] {
            append text "v[dict get $nets $input] [dict get $nets $input] 0\
                [deck::level $levels $input [dict get $vector $input]]\n"
        }
        append text [deck::instance x$tag [dict get $cell name] [dict get $cell ports] $nets]\n
        append text "c$tag [dict get $nets [dict get $cell output]] 0 [deck::number $load]\n"
        lappend tags $tag [list pin VPHI source vvphi_$tag swing $vdd]
        lappend tags ${tag}b [list pin VPHIB source vvphib_$tag swing $vdd]
        incr index
    }
    append text $::deck::options\n

    set block [transient $stop [expr {max(min($duration / 100.0, 100e-12), 5e-12)}] 2000]
    set names {}
    foreach {tag meaning} $tags {
        set source [dict get $meaning source]
        foreach {edge at} [list up $up down $down] {
            set from [expr {$at - $duration / 2.0}]
            set to [expr {$at + $duration / 2.0 + 5e-9}]
            # static current through an open cell is no charge of the pin
            append block "meas tran i_${edge}_$tag find i($source) at=[deck::number $to]\n"
            append block "meas tran q_${edge}_$tag integ i($source)\
                from=[deck::number $from] to=[deck::number $to]\n"
            append block "let c_${edge}_$tag = abs(q_${edge}_$tag - i_${edge}_$tag *\
                [deck::number [expr {$to - $from}]]) / [dict get $meaning swing]\n"
            append block "echo \"result p0 ${edge}_$tag \$&c_${edge}_$tag\"\n"
            lappend names ${edge}_$tag
        }
    }
    return [batch $text "" [list $block] "" p0 $names $tags]
}

# Static power of all sources at every input vector, open and closed, as
# signoff counts leakage. Inputs sit at their stated levels.
proc mqserl::leakage_deck {cell} {
    set vdd $::deck::vdd
    set levels [dict get $cell levels]
    set text [head $cell "[dict get $cell name] leakage at [dict get $cell corner name]"]
    set tags {}
    set index 0
    foreach open {1 0} {
        foreach vector [deck::vectors [dict get $cell inputs]] {
            set tag l$index
            set nets [dict create VPHI vphi_$tag VPHIB vphib_$tag VPWR vpwr_$tag VGND 0]
            set sources [list vvphi_$tag vphi_$tag vvphib_$tag vphib_$tag vvpwr_$tag vpwr_$tag]
            append text "vvphi_$tag vphi_$tag 0 [expr {$open ? $vdd : 0}]\n"
            append text "vvphib_$tag vphib_$tag 0 [expr {$open ? 0 : $vdd}]\n"
            append text "vvpwr_$tag vpwr_$tag 0 $vdd\n"
            foreach input [dict get $cell inputs] {
                set net [string tolower $input]_$tag
                dict set nets $input $net
                append text "v$net $net 0 [deck::level $levels $input [dict get $vector $input]]\n"
                lappend sources v$net $net
            }
            dict set nets [dict get $cell output] y_$tag
            append text [deck::instance x$tag [dict get $cell name] [dict get $cell ports] $nets]\n
            lappend tags $tag [list open $open vector $vector sources $sources]
            incr index
        }
    }
    append text ".option klu itl1=1000\n"
    set block "op\n"
    set names {}
    foreach {tag meaning} $tags {
        set terms {}
        foreach {source net} [dict get $meaning sources] {
            lappend terms "v($net)*i($source)"
        }
        append block "let p_$tag = -([join $terms { + }])\n"
        append block "echo \"result p0 power_$tag \$&p_$tag\"\n"
        lappend names power_$tag
    }
    return [batch $text "" [list $block] "" p0 $names $tags]
}

# Energy lines: drawn minus returned by the named sources from start to stop.
# Power is taken positive into the circuit, so returned energy subtracts.
proc mqserl::energy_lines {name sources start stop} {
    set terms {}
    foreach {source net} $sources {
        lappend terms "v($net)*i($source)"
    }
    set text "let pw_$name = -([join $terms { + }])\n"
    append text "meas tran $name integ pw_$name from=[deck::number $start] to=[deck::number $stop]\n"
    return $text
}

# Energy over whole periods of a sine power clock whose 10 to 90 percent time
# is the table slew. Each instance runs old, new, new, old, old vectors, one
# period each, so periods 2 and 4 hold the two output edges and periods 3 and
# 5 the same output evaluated again.
proc mqserl::energy_deck {cell slews loads} {
    set waveform [dict get $cell waveform]
    set vdd $::deck::vdd
    set levels [dict get $cell levels]
    set text [head $cell "[dict get $cell name] energy at [dict get $cell corner name]"]
    append text ".param period=5n cl=1f\n"
    append text "vvgnd vgnd 0 0\n"

    set tags {}
    set index 0
    set seen {}
    foreach pair [transitions $cell] {
        lassign $pair old new
        # a pair and its reverse share one instance
        if {[list $new $old] in $seen} {
            continue
        }
        lappend seen $pair
        set tag e$index
        incr index
        set nets [nets $cell $tag [dict create VPHI vphi_$tag VPHIB vphib_$tag VPWR vpwr_$tag]]
        append text "vvphi_$tag vphi_$tag 0 sin([expr {$vdd / 2.0}] [expr {$vdd / 2.0}] '1/period' 0 0 -90)\n"
        append text "vvphib_$tag vphib_$tag 0 sin([expr {$vdd / 2.0}] [expr {$vdd / 2.0}] '1/period' 0 0 90)\n"
        append text "vvpwr_$tag vpwr_$tag 0 $vdd\n"
        # Inputs as an MQSERL driver leaves them: at the stated level while
        # closed, following the clock while open. A constant held level would
        # leave the pull-up barely on at ss and -40 C, so the output would
        # never settle between edges, and no driver holds its input there.
        foreach input [dict get $cell inputs] {
            set from [expr {[dict get $old $input] * $vdd}]
            set to [expr {[dict get $new $input] * $vdd}]
            set edges {}
            if {$from != $to} {
                lappend edges [list period period/8 $from $to] [list 3*period period/8 $to $from]
            }
            set net [dict get $nets $input]
            append text [edge::source $waveform vdata_$net data_$net 0 $from $edges]\n
            lassign [dict get $levels $input] low high
            append text [deck::driven_input b$net $net data_$net vphi_$tag vphib_$tag $low $high]\n
        }
        append text [deck::instance x$tag [dict get $cell name] [dict get $cell ports] $nets]\n
        append text "c$tag y_$tag 0 'cl'\n"
        lappend tags $tag [list old $old new $new \
            sources [list vvphi_$tag vphi_$tag vvphib_$tag vphib_$tag vvpwr_$tag vpwr_$tag]]
    }
    append text $::deck::options\n

    set points {}
    set blocks {}
    foreach point [grid_points $slews $loads] {
        lassign $point slew load
        set period [expr {$slew / [sine_span]}]
        set name p[llength $points]
        lappend points $name
        set block "alterparam period=[deck::number $period]\n"
        append block "alterparam cl=[deck::number $load]\n"
        append block "reset\n"
        append block [transient [expr {5.02 * $period}] [expr {$period / 500.0}] 2500]
        foreach {tag meaning} $tags {
            for {set cycle 1} {$cycle <= 5} {incr cycle} {
                append block [energy_lines e${cycle}_$tag [dict get $meaning sources] \
                    [expr {($cycle - 1) * $period}] [expr {$cycle * $period}]]
                append block "echo \"result $name e${cycle}_$tag \$&e${cycle}_$tag\"\n"
                append block "meas tran y${cycle}_$tag find v(y_$tag) at=[deck::number [expr {$cycle * $period}]]\n"
                append block "echo \"result $name y${cycle}_$tag \$&y${cycle}_$tag\"\n"
            }
        }
        append block "destroy all\n"
        lappend blocks $block
    }

    set names {}
    foreach {tag meaning} $tags {
        for {set cycle 1} {$cycle <= 5} {incr cycle} {
            lappend names e${cycle}_$tag y${cycle}_$tag
        }
    }
    return [batch $text "" $blocks "" $points $names $tags]
}

# 10 to 90 percent of a sine's rising half, as a share of its period
proc mqserl::sine_span {} {
    set pi [expr {acos(-1)}]
    return [expr {(acos(-0.8) - acos(0.8)) / (2 * $pi)}]
}
