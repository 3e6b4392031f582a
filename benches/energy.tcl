#!/usr/bin/env tclsh
# Energy of zi_mq_inv_1 beside the kit's inverter: tclsh benches/energy.tcl ?-corner NAME?

source [file join [file dirname [info script]] sine.tcl]

namespace eval energy {
    # A for each power-clock period. Each value holds for two periods, so a
    # data cycle (one rise and one fall of Y) is four periods.
    variable values {0 0 1 1 0 0 1 1 0 0 1 1 0 0}
    variable cycle_periods 4
    # one data cycle of warm-up, then two measured
    variable first 4
    variable cycles 2
    variable steps_per_period 500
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

# Periods that end a value, whose following H gives the held level, as
# {period value} pairs
proc energy::held_periods {} {
    variable values
    variable cycle_periods
    variable first
    variable cycles
    set periods {}
    for {set period $first} {$period < $first + $cycles * $cycle_periods} {incr period} {
        set value [lindex $values $period]
        if {[lindex $values [expr {$period + 1}]] ne $value} {
            lappend periods [list $period $value]
        }
    }
    return $periods
}

proc energy::names {} {
    set names {mq kit}
    foreach pair [held_periods] {
        lappend names held[lindex $pair 0]
    }
    return $names
}

# One run: our pair and the kit pair side by side, each DUT on its own sources
proc energy::deck {context rate load} {
    variable values
    variable cycle_periods
    variable first
    variable cycles
    variable steps_per_period
    set vdd $::deck::vdd
    set period [expr {1.0 / ($cycle_periods * $rate)}]
    set ports [deck::ports [dict get $context netlist] zi_mq_inv_1]
    set kit $::sine::kit_inverter
    set kit_netlist [sine::kit_netlist $context]
    set kit_ports [deck::ports $kit_netlist $kit]

    set text "zi_mq_inv_1 and $kit energy at [dict get $context corner name],"
    append text " [deck::number [expr {$rate / 1e6}]] MHz data, [deck::number [expr {$load * 1e15}]] fF\n"
    append text [dict get $context header]
    append text ".include \"$kit_netlist\"\n"
    append text ".param freq=[deck::number [expr {1.0 / $period}]]\n"

    # our pair
    append text [sine::clocks _d]
    append text [sine::clocks _t]
    append text "vvpwr_d vpwr_d 0 $vdd\nvvpwr_t vpwr_t 0 $vdd\n"
    append text [sine::data_source vdata_m data_m $values $period]\n
    set nets [dict create A data_m Y a_t VPHI vphi_d VPHIB vphib_d VPWR vpwr_d VGND 0]
    append text [deck::instance xdrive_m zi_mq_inv_1 $ports $nets]\n
    set nets [dict create A a_t Y y_t VPHI vphi_t VPHIB vphib_t VPWR vpwr_t VGND 0]
    append text [deck::instance xdut_m zi_mq_inv_1 $ports $nets]\n
    append text "cload_m y_t 0 [deck::number $load]\n"

    # kit pair
    append text "vvpwr_kd vpwr_kd 0 $vdd\nvvpwr_k vpwr_k 0 $vdd\n"
    append text [sine::data_source vdata_k data_k $values $period]\n
    set nets [dict create A data_k Y a_k VPWR vpwr_kd VPB vpwr_kd VNB 0 VGND 0]
    append text [deck::instance xdrive_k $kit $kit_ports $nets]\n
    set nets [dict create A a_k Y y_k VPWR vpwr_k VPB vpwr_k VNB 0 VGND 0]
    append text [deck::instance xdut_k $kit $kit_ports $nets]\n
    append text "cload_k y_k 0 [deck::number $load]\n"
    append text $::deck::options\n

    # the last H ends a quarter period after the measured cycles
    append text ".control\n"
    set periods [expr {$first + $cycles * $cycle_periods + 0.5}]
    append text [deck::tran [expr {$periods * $period}] [expr {$period / $steps_per_period}] \
        [expr {round($periods * $steps_per_period)}]]\n
    set start [sine::trough $period $first]
    set end [sine::trough $period [expr {$first + $cycles * $cycle_periods}]]
    append text [mqserl::energy_lines mq {vvphi_t vphi_t vvphib_t vphib_t vvpwr_t vpwr_t} $start $end]
    append text [mqserl::energy_lines kit {vvpwr_k vpwr_k} $start $end]

    # Y of the DUT follows the data through two inverters, so a held 1 is
    # judged by its least level over the H and a held 0 by its greatest
    foreach pair [held_periods] {
        lassign $pair index value
        set from [sine::closing $period $index]
        set to [expr {[sine::trough $period [expr {$index + 1}]] + $period / 4.0}]
        set pick [expr {$value ? "min" : "max"}]
        append text "meas tran held$index $pick v(y_t) from=[deck::number $from] to=[deck::number $to]\n"
    }
    foreach name [names] {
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
        error "energy: the kit inverter draws $kit fJ, so no ratio can be taken"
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

proc energy::main {arguments} {
    variable cycles
    variable cycle_periods
    set context [sine::context energy $arguments]
    set low [dict get $context low]
    set high [dict get $context high]

    set jobs {}
    set points [dict create]
    foreach point [points] {
        lassign $point name sweep rate load
        lappend jobs [list $name [deck $context $rate $load]]
        dict set points $name p0
    }
    set results [sine::run $context $jobs $points [names]]

    set rows [list "# sweep data_mhz clock_mhz load_ff mq_fj kit_fj ratio least_high_v greatest_low_v margin_v"]
    set margins [dict create]
    foreach point [points] {
        lassign $point name sweep rate load
        set values [dict get $results $name p0]
        set ours [per_cycle [dict get $values mq] $cycles]
        set kit [per_cycle [dict get $values kit] $cycles]
        set levels {}
        foreach pair [held_periods] {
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
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    sine::main energy {energy::main $argv}
}
