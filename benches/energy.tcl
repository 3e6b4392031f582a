#!/usr/bin/env tclsh
# Energy of a cell beside the kit's cell of the same function: tclsh benches/energy.tcl -cell NAME ?-corner NAME? ?-workers N?

source [file join [file dirname [info script]] sine.tcl]

namespace eval energy {
    # Each bit holds for two power-clock periods, so a data cycle (one rise
    # and one fall of the inverter's Y) is four periods
    variable bit_periods 2
    variable cycle_periods 4
    # One repeat of the bits at the cell's pins. The inverter alternates, and
    # the two-input cells take the paper's strings.
    variable patterns {zi_mq_inv_1 {A 10}}
    variable least_cycles 2
    variable steps_per_period 500
    # Table 1 of Performance Analysis of Modified QSERL Circuit, energy per
    # cycle at 200 MHz clock and 50 MHz data, MQSERL and CMOS (fJ)
    variable paper {zi_mq_nand2_1 {7.2 11.26} zi_mq_xor2_1 {19.52 31.6}}
    # data rates at the rate sweep's load, and loads at the load sweep's rate
    variable rates {1e6 2e6 5e6 10e6 20e6 50e6 100e6}
    variable rate_load 20e-15
    variable loads {10e-15 20e-15 30e-15 50e-15 70e-15 100e-15}
    variable load_rate 50e6
}

# Every point as {name sweep rate load}
proc energy::points {} {
    variable rates
    variable rate_load
    variable loads
    variable load_rate
    set points {}
    foreach rate $rates {
        lappend points [list d[expr {round($rate / 1e6)}] rate $rate $rate_load]
    }
    foreach load $loads {
        lappend points [list c[expr {round($load / 1e-15)}] load $load_rate $load]
    }
    return $points
}

# One repeat of the bits of a cell, as pin -> list of bits
proc energy::pattern {cell} {
    variable patterns
    return [sine::paper_strings $cell $patterns]
}

# Bits of warm-up and of the measured span for a pattern that repeats every
# repeat bits. The warm-up is the fewest whole repeats that fill a data
# cycle, and the measured span the fewest whole repeats that make whole data
# cycles, at least least_cycles of them. Returns {warm measured cycles}.
proc energy::span {repeat} {
    variable bit_periods
    variable cycle_periods
    variable least_cycles
    if {$repeat < 1} {
        error "energy: a pattern needs at least one bit"
    }
    set cycle_bits [expr {$cycle_periods / $bit_periods}]
    set warm $repeat
    while {$warm < $cycle_bits} {
        incr warm $repeat
    }
    set measured $repeat
    while {$measured % $cycle_bits != 0 || $measured / $cycle_bits < $least_cycles} {
        incr measured $repeat
    }
    return [list $warm $measured [expr {$measured / $cycle_bits}]]
}

# Vectors for each bit (warm-up, measured span and one bit after it), the
# first measured bit, the number measured and the data cycles they make
proc energy::plan {strings} {
    set repeat [sine::string_vectors $strings]
    lassign [span [llength $repeat]] warm measured cycles
    set vectors {}
    for {set bit 0} {$bit <= $warm + $measured} {incr bit} {
        lappend vectors [lindex $repeat [expr {$bit % [llength $repeat]}]]
    }
    return [dict create vectors $vectors first $warm bits $measured cycles $cycles]
}

# Second period of each measured bit, whose following H gives the held
# level, as {period value} pairs
proc energy::held_periods {plan function} {
    variable bit_periods
    set periods {}
    set first [dict get $plan first]
    for {set bit $first} {$bit < $first + [dict get $plan bits]} {incr bit} {
        lappend periods [list [expr {($bit + 1) * $bit_periods - 1}] \
            [deck::evaluate $function [lindex [dict get $plan vectors] $bit]]]
    }
    return $periods
}

proc energy::names {held} {
    set names {mq kit}
    foreach pair $held {
        lappend names held[lindex $pair 0]
    }
    return $names
}

# One run: our cell and the kit's side by side, each DUT on its own sources
# and behind its own drivers
proc energy::deck {context kit rate load plan} {
    variable bit_periods
    variable cycle_periods
    variable steps_per_period
    set vdd $::deck::vdd
    set period [expr {1.0 / ($cycle_periods * $rate)}]
    set cell [dict get $context cell]
    set ports [deck::ports [dict get $context netlist] $cell]
    set vectors [dict get $plan vectors]
    set kit_name [dict get $kit name]
    set inverter $::sine::kit_inverter
    set inverter_netlist [sine::kit_netlist $context]
    set inverter_ports [deck::ports $inverter_netlist $inverter]

    set text "$cell and $kit_name energy at [dict get $context corner name],"
    append text " [deck::number [expr {$rate / 1e6}]] MHz data, [deck::number [expr {$load * 1e15}]] fF\n"
    append text [dict get $context header]
    append text ".include \"$inverter_netlist\"\n"
    if {$kit_name ne $inverter} {
        append text ".include \"[dict get $kit netlist]\"\n"
    }
    append text ".param freq=[deck::number [expr {1.0 / $period}]]\n"

    # our cell
    append text [sine::clocks _d]
    append text [sine::clocks _t]
    append text "vvpwr_d vpwr_d 0 $vdd\nvvpwr_t vpwr_t 0 $vdd\n"
    append text [sine::input_data $context $vectors $bit_periods $period m]
    set pins [dict create]
    foreach pin [dict get $context inputs] {
        dict set pins $pin [string tolower $pin]_t
    }
    append text [sine::input_drivers $context m "" $pins \
        [dict create VPHI vphi_d VPHIB vphib_d VPWR vpwr_d VGND 0]]
    set nets [dict merge $pins [dict create [dict get $context output] y_t \
        VPHI vphi_t VPHIB vphib_t VPWR vpwr_t VGND 0]]
    append text [deck::instance xdut_m $cell $ports $nets]\n
    append text "cload_m y_t 0 [deck::number $load]\n"

    # kit cell behind kit inverters
    append text "vvpwr_kd vpwr_kd 0 $vdd\nvvpwr_k vpwr_k 0 $vdd\n"
    append text [sine::input_data $context $vectors $bit_periods $period k]
    set pins [dict create]
    foreach pin [dict get $context inputs] {
        set lower [string tolower $pin]
        dict set pins $pin ${lower}_k
        set nets [dict create A kdata_$lower Y ${lower}_k VPWR vpwr_kd VPB vpwr_kd VNB 0 VGND 0]
        append text [deck::instance xkdrive_$lower $inverter $inverter_ports $nets]\n
    }
    set nets [dict merge $pins [dict create [dict get $kit output] y_k VPWR vpwr_k VPB vpwr_k VNB 0 VGND 0]]
    append text [deck::instance xdut_k $kit_name [dict get $kit ports] $nets]\n
    append text "cload_k y_k 0 [deck::number $load]\n"
    append text $::deck::options\n

    # the last H ends a quarter period after the measured cycles
    append text ".control\n"
    set first [expr {[dict get $plan first] * $bit_periods}]
    set last [expr {$first + [dict get $plan bits] * $bit_periods}]
    set periods [expr {$last + 0.5}]
    append text [deck::tran [expr {$periods * $period}] [expr {$period / $steps_per_period}] \
        [expr {round($periods * $steps_per_period)}]]\n
    set start [sine::trough $period $first]
    set end [sine::trough $period $last]
    append text [mqserl::energy_lines mq {vvphi_t vphi_t vvphib_t vphib_t vvpwr_t vpwr_t} $start $end]
    append text [mqserl::energy_lines kit {vvpwr_k vpwr_k} $start $end]

    # Y of the DUT settles through the drivers, so a held 1 is judged by its
    # least level over the H and a held 0 by its greatest
    set held [held_periods $plan [dict get $context function]]
    foreach pair $held {
        lassign $pair index value
        set from [sine::closing $period $index]
        set to [expr {[sine::trough $period [expr {$index + 1}]] + $period / 4.0}]
        set pick [expr {$value ? "min" : "max"}]
        append text "meas tran held$index $pick v(y_t) from=[deck::number $from] to=[deck::number $to]\n"
    }
    foreach name [names $held] {
        append text "echo \"result p0 $name \$&$name\"\n"
    }
    append text ".endc\n.end\n"
    return $text
}

# Energy in J over the measured cycles to fJ per data cycle
proc energy::per_cycle {joules cycles} {
    if {$cycles <= 0} {
        error "energy: no whole data cycle to divide by"
    }
    return [expr {$joules * 1e15 / $cycles}]
}

proc energy::ratio {ours kit} {
    if {$kit <= 0} {
        error "energy: the kit cell draws $kit fJ, so no ratio can be taken"
    }
    return [expr {$ours / $kit}]
}

# Least held high and greatest held low of {value level} pairs
proc energy::held_levels {levels} {
    set highs {}
    set lows {}
    foreach pair $levels {
        lassign $pair value level
        if {$value} {
            lappend highs [list $level $value]
        } else {
            lappend lows [list $level $value]
        }
    }
    return [list [lindex [sine::least $highs] 0] [lindex [sine::greatest $lows] 0]]
}

# Volts inside the stated swing, negative where a held level misses it
proc energy::margin {least_high greatest_low low high} {
    return [expr {min($least_high - $high, $low - $greatest_low)}]
}

# Point with the least margin, from a dict of point to margin, as {point margin}
proc energy::worst {margins} {
    set pairs {}
    dict for {point margin} $margins {
        lappend pairs [list $margin $point]
    }
    lassign [sine::least $pairs] margin point
    return [list $point $margin]
}

# The strings point against Table 1 of the paper, as {paper ratio, ours over it}
proc energy::against_paper {cell ratio} {
    variable paper
    if {![dict exists $paper $cell]} {
        error "energy: the paper gives no energies for $cell"
    }
    lassign [dict get $paper $cell] mqserl cmos
    set expected [expr {$mqserl / $cmos}]
    return [list $expected [expr {$ratio / $expected}]]
}

proc energy::main {arguments} {
    variable cycle_periods
    variable paper
    set context [sine::cell_context energy $arguments]
    set cell [dict get $context cell]
    set low [dict get $context low]
    set high [dict get $context high]
    set kit [sine::kit_cell $context]
    set plan [plan [pattern $cell]]
    set cycles [dict get $plan cycles]
    set held [held_periods $plan [dict get $context function]]

    # the two sweeps meet at 50 MHz and 20 fF, which runs once
    set jobs {}
    set points [dict create]
    set runs [dict create]
    foreach point [points] {
        lassign $point name sweep rate load
        set key [list [deck::number $rate] [deck::number $load]]
        if {![dict exists $runs $key]} {
            dict set runs $key $name
            lappend jobs [list $name [deck $context $kit $rate $load $plan]]
            dict set points $name p0
        }
    }
    set results [sine::run $context $jobs $points [names $held]]

    set rows [list "# sweep data_mhz clock_mhz load_ff mq_fj kit_fj ratio least_high_v greatest_low_v margin_v"]
    set margins [dict create]
    foreach point [points] {
        lassign $point name sweep rate load
        set values [dict get $results [dict get $runs [list [deck::number $rate] [deck::number $load]]] p0]
        set ours [per_cycle [dict get $values mq] $cycles]
        set kit [per_cycle [dict get $values kit] $cycles]
        set levels {}
        foreach pair $held {
            lassign $pair index value
            lappend levels [list $value [dict get $values held$index]]
        }
        lassign [held_levels $levels] least_high greatest_low
        set margin [margin $least_high $greatest_low $low $high]
        set ratio [ratio $ours $kit]
        dict set margins $name $margin

        set data_mhz [expr {$rate / 1e6}]
        set clock_mhz [expr {$cycle_periods * $rate / 1e6}]
        set load_ff [expr {$load * 1e15}]
        puts [format "energy %s: %g MHz data, %g MHz clock, %g fF: ours %.4g fJ, kit %.4g fJ, ratio %.4g, margin %.3f V" \
            $name $data_mhz $clock_mhz $load_ff $ours $kit $ratio $margin]
        sine::figure mq_fj_$name $ours
        sine::figure kit_fj_$name $kit
        sine::figure ratio_$name $ratio
        sine::figure margin_$name $margin
        lappend rows [format "%-4s %6g %6g %6g %10.5g %10.5g %8.4g %8.4f %8.4f %8.4f" \
            $sweep $data_mhz $clock_mhz $load_ff $ours $kit $ratio $least_high $greatest_low $margin]
    }
    set table [open [file join [dict get $context dir] energy.txt] w]
    puts $table [join $rows \n]
    close $table

    lassign [worst $margins] worst_point worst_margin
    puts "energy: least margin at $worst_point"
    sine::figure margin_least $worst_margin

    # the d50 point runs the paper's strings at its clock, data rate and load
    if {[dict exists $paper $cell]} {
        set ratio [ratio [per_cycle [dict get $results d50 p0 mq] $cycles] \
            [per_cycle [dict get $results d50 p0 kit] $cycles]]
        lassign [against_paper $cell $ratio] expected share
        puts [format "energy: strings at 200 MHz clock, 50 MHz data and 20 fF, ratio %.4g against %.4g in the paper" \
            $ratio $expected]
        sine::figure paper_ratio $expected
        sine::figure strings_over_paper $share
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    sine::main energy {energy::main $argv}
}
