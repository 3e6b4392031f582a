# Sizing study, without ngspice

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches sizing.tcl]
set cases [file join $root tests cases sizing]

proc read_text {name} {
    set chan [open [file join $::cases $name] r]
    set text [read $chan]
    close $chan
    return $text
}

proc device_lines {text} {
    regexp -all -inline {X\S+ [^\n]* w=[0-9.]+} $text
}

# Static levels of every driven node at one corner, each well inside the
# targets, with the given VECTOR_NODE levels instead
proc static_levels {cell changes} {
    set levels [dict create]
    foreach vector [deck::vectors {A B}] {
        if {$cell eq "zi_mq_inv_1"} {
            set vector [dict create A [dict get $vector A]]
        }
        foreach {node function} [dict get $sizing::driven_nodes $cell] {
            set value [deck::evaluate $function $vector]
            dict set levels [deck::vector_name $vector]_$node [expr {$value ? 1.40 : 0.30}]
        }
    }
    return [dict merge $levels $changes]
}

# Swing results of the XOR for runs {name label ...} and two loads, every
# held high at 1.30 V and low at 0.40 V but the first high of short_run
proc swing_results {runs short_run level} {
    set held [swing::held_periods [swing::vectors {A B} A^B] A^B]
    set results [dict create]
    foreach {run label} $runs {
        foreach name [swing::names $held 2] {
            dict set results $run p0 $name [expr {[string match high* $name] ? 1.30 : 0.40}]
        }
    }
    if {$short_run ne ""} {
        set first [lindex [swing::names $held 2] 0]
        dict set results $short_run p0 $first $level
    }
    return [list $results $held]
}

# Energy run measures of the XOR at one corner, every settled level inside
proc energy_measures {cell_joules} {
    set measures [dict create cell $cell_joules drivers 2.0e-14]
    foreach {index value} [sizing::held_bits zi_mq_xor2_1] {
        dict set measures settled$index [expr {$value ? 1.25 : 0.45}]
    }
    return $measures
}

set low 0.70
set high 1.09
set three_corners {tt_027C_1v80 ss_n40C_1v80 sf_n40C_1v80}

# Netlists
test bench_sizing-1.1 {every device of the NAND takes its group's width by kind} -body {
    device_lines [sizing::netlist zi_mq_nand2_1 [read_text nand2.cdl] {pullup {hvt 0.55} pulldown 0.65}]
} -result {{XP1 p VPHIB VPHI VPWR sky130_fd_pr__pfet_01v8_hvt w=0.55} {XMPA Y A p VPWR sky130_fd_pr__pfet_01v8_hvt w=0.55} {XMPB Y B p VPWR sky130_fd_pr__pfet_01v8_hvt w=0.55} {XMNA Y A m VGND sky130_fd_pr__nfet_01v8 w=0.65} {XMNB m B n VGND sky130_fd_pr__nfet_01v8 w=0.65} {XN1 n VPHI VPHIB VGND sky130_fd_pr__nfet_01v8 w=0.65}}

test bench_sizing-1.2 {a device in no group fails} -body {
    set text [string map {"XN1 n" "XN2 n"} [read_text nand2.cdl]]
    sizing::netlist zi_mq_nand2_1 $text {pullup {hvt 0.55} pulldown 0.65}
} -returnCodes error -result {sizing: device XN2 of zi_mq_nand2_1 is in no group}

test bench_sizing-1.3 {a schematic short of a grouped device fails} -body {
    set text [join [lsearch -all -inline -not [split [read_text nand2.cdl] \n] XMNB*] \n]
    sizing::netlist zi_mq_nand2_1 $text {pullup {hvt 0.55} pulldown 0.65}
} -returnCodes error -result {sizing: zi_mq_nand2_1 has no device XMNB}

test bench_sizing-1.4 {a device line without a width fails} -body {
    set text [string map {"w=0.42 l=0.15\nXN1" "l=0.15\nXN1"} [read_text nand2.cdl]]
    sizing::netlist zi_mq_nand2_1 $text {pullup {hvt 0.55} pulldown 0.65}
} -returnCodes error -result {sizing: device XMNB of zi_mq_nand2_1 has no width}

test bench_sizing-1.5 {a cell without groups fails} -body {
    sizing::variants nokit
} -returnCodes error -result {sizing: no device groups for nokit}

test bench_sizing-1.6 {the mixed NAND has standard data pfets and its clock pfet hvt} -body {
    device_lines [sizing::netlist zi_mq_nand2_1 [read_text nand2.cdl] {pullup {mixed 0.84} pulldown 0.42}]
} -result {{XP1 p VPHIB VPHI VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84} {XMPA Y A p VPWR sky130_fd_pr__pfet_01v8 w=0.84} {XMPB Y B p VPWR sky130_fd_pr__pfet_01v8 w=0.84} {XMNA Y A m VGND sky130_fd_pr__nfet_01v8 w=0.42} {XMNB m B n VGND sky130_fd_pr__nfet_01v8 w=0.42} {XN1 n VPHI VPHIB VGND sky130_fd_pr__nfet_01v8 w=0.42}}

test bench_sizing-1.7 {mixed XOR complements change only MPA and MPB} -body {
    set variant {stage_pullup {hvt 0.84} stage_pulldown 0.52 complement_pullup {mixed 0.42} complement_pulldown 0.42}
    set lines [device_lines [sizing::netlist zi_mq_xor2_1 [read_text xor2.cdl] $variant]]
    lmap line [lsearch -all -inline -not $lines *pfet_01v8_hvt*] {lindex $line 0}
} -result {XMPA XMNA XNA1 XMPB XMNB XNB1 XM6 XM8 XM5 XM7 XN1}

test bench_sizing-1.8 {the std flavour leaves no hvt pfet} -body {
    set text [sizing::netlist zi_mq_nand2_1 [read_text nand2.cdl] {pullup {std 0.65} pulldown 0.42}]
    list [regexp -all {pfet_01v8_hvt} $text] [regexp -all {pfet_01v8 w=0.65} $text]
} -result {0 3}

test bench_sizing-1.9 {an nfet in a pfet group fails} -body {
    set text [string map {"XMPA Y A p VPWR sky130_fd_pr__pfet_01v8_hvt" "XMPA Y A p VPWR sky130_fd_pr__nfet_01v8"} \
        [read_text nand2.cdl]]
    sizing::netlist zi_mq_nand2_1 $text {pullup {hvt 0.55} pulldown 0.65}
} -returnCodes error -result {sizing: device XMPA of zi_mq_nand2_1 is in pfet group pullup but is no pfet}

test bench_sizing-1.10 {an unknown flavour fails} -body {
    sizing::netlist zi_mq_nand2_1 [read_text nand2.cdl] {pullup {lvt 0.55} pulldown 0.65}
} -returnCodes error -result {sizing: unknown flavour lvt}

test bench_sizing-1.11 {a variant's subcircuit is renamed at both ends} -body {
    set text [sizing::renamed zi_mq_nand2_1 [read_text nand2.cdl] zi_mq_nand2_1_v7]
    regexp -all -inline -line {^\.(?:SUBCKT|ENDS) \S+} $text
} -result {{.SUBCKT zi_mq_nand2_1_v7} {.ENDS zi_mq_nand2_1_v7}}

test bench_sizing-1.12 {renaming a subcircuit that is not there fails} -body {
    sizing::renamed nokit [read_text nand2.cdl] nokit_v0
} -returnCodes error -result {sizing: no subcircuit nokit to rename}

# Variants
test bench_sizing-2.1 {the NAND keeps hvt pull-ups, every width with every nfet width} -body {
    set variants [sizing::variants zi_mq_nand2_1]
    list [llength $variants] [lsort -unique [lmap variant $variants {lindex [dict get $variant pullup] 0}]]
} -result {12 hvt}

test bench_sizing-2.6 {one group's flavours leave the next cell's untouched} -body {
    sizing::variants zi_mq_nand2_1
    set first [llength [sizing::variants zi_mq_inv_1]]
    sizing::variants zi_mq_nand2_1
    list $first [llength [sizing::variants zi_mq_inv_1]]
} -result {36 36}

test bench_sizing-2.2 {the XOR has its four groups within its layout's widths and thresholds} -body {
    set variants [sizing::variants zi_mq_xor2_1]
    set stage {}
    set nfets {}
    foreach variant $variants {
        lappend stage [lindex [dict get $variant stage_pullup] 1]
        lappend nfets [dict get $variant stage_pulldown] [dict get $variant complement_pulldown]
    }
    set complements {}
    foreach variant $variants {
        lappend complements [dict get $variant complement_pullup]
        lappend stage_flavours [lindex [dict get $variant stage_pullup] 0]
    }
    list [llength $variants] [lsort -unique $stage] [lsort -unique $stage_flavours] [lsort -unique $nfets] \
        [lsort -unique $complements]
} -result {96 {0.55 0.65 0.84} hvt {0.42 0.52} {{hvt 0.42} {hvt 0.55} {hvt 0.65} {hvt 0.84} {std 0.42} {std 0.55} {std 0.65} {std 0.84}}}

test bench_sizing-2.7 {every device gets junctions from its width} -body {
    sizing::diffusion "XMP Y A p VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15"
} -result {XMP Y A p VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1113 as=0.1113 pd=1.37 ps=1.37}

test bench_sizing-2.8 {a device with junctions of its own keeps them} -body {
    sizing::diffusion "X0 p A Y VPWR sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15"
} -result {X0 p A Y VPWR sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15}

test bench_sizing-2.9 {a device line without a width has no junctions to estimate} -body {
    sizing::diffusion "XMP Y A p VPWR sky130_fd_pr__pfet_01v8 l=0.15"
} -returnCodes error -result {sizing: device line has no width: XMP Y A p VPWR sky130_fd_pr__pfet_01v8 l=0.15}

test bench_sizing-2.3 {variant names carry flavours and widths in hundredths} -body {
    list [sizing::variant_name zi_mq_inv_1 {pullup {mixed 0.84} pulldown 0.42}] \
        [sizing::variant_name zi_mq_xor2_1 {stage_pullup {hvt 0.84} stage_pulldown 0.52 complement_pullup {std 0.55} complement_pulldown 0.42}]
} -result {pullup_mixed_p084_pulldown_n042 stage_pullup_hvt_p084_stage_pulldown_n052_complement_pullup_std_p055_complement_pulldown_n042}

test bench_sizing-2.4 {the corners are the fifteen of the locked limits} -body {
    set corners [sizing::corners [file join $root signoff zirad_corners.limits.toml]]
    list [llength $corners] [lindex $corners 0] [lindex $corners end]
} -result {15 tt_n40C_1v80 fs_125C_1v80}

test bench_sizing-2.5 {a configuration without corners fails} -body {
    sizing::corners [file join $cases no_corners.toml]
} -returnCodes error -result {sizing: no_corners.toml names no corners}

# The strings, each output recomputed from the function
test bench_sizing-3.1 {NAND of 100 and 110 is 011 over both passes of six bits} -body {
    dict values [sizing::held_bits zi_mq_nand2_1]
} -result {0 1 1 0 1 1}

test bench_sizing-3.2 {XOR of 110 and 100 is 010} -body {
    dict values [sizing::held_bits zi_mq_xor2_1]
} -result {0 1 0 0 1 0}

test bench_sizing-3.3 {a pass is whole data cycles of two bits} -body {
    sizing::pass_bits zi_mq_nand2_1
} -result 6

test bench_sizing-3.4 {two bits a value on two periods each} -body {
    sizing::periods {1 0}
} -result {1 1 0 0}

test bench_sizing-3.5 {the inverter takes A = 100, as in the vectors bench} -body {
    list [sizing::pass_bits zi_mq_inv_1] [dict values [sizing::held_bits zi_mq_inv_1]]
} -result {6 {0 1 1 0 1 1}}

# Static check
test bench_sizing-4.1 {the static deck alters the inputs for each vector and probes AN and BN inside} -body {
    lassign [sizing::dc_deck zi_mq_xor2_1 {A B Y VPHI VPHIB VPWR VGND} {A B} Y {3 4} \
        [deck::corner sf_n40C_1v80] [file join $cases xor2.cdl] $low $high] text probes
    list [regexp -all {\nop\n} $text] [regexp -inline {alter vin_a = [0-9.]+\nalter vin_b = [0-9.]+\ndestroy all\nop} $text] \
        [regexp -inline {xv3 in_a in_b y_v3 vphi vphib vpwr 0 zi_mq_xor2_1_v3} $text] \
        [regexp -inline {let r\d+ = v\(xv4.bn\)} $text] [llength $probes] [lindex $probes 0]
} -result {4 {{alter vin_a = 0.7
alter vin_b = 0.7
destroy all
op}} {{xv3 in_a in_b y_v3 vphi vphib vpwr 0 zi_mq_xor2_1_v3}} {{let r5 = v(xv4.bn)}} 24 v3_A0B0_Y}

test bench_sizing-4.2 {a 1 exactly at the high and a 0 exactly at the low have no margin to spare} -body {
    lmap margin [list [sizing::level_margin 1.09 1 $low $high] [sizing::level_margin 0.70 0 $low $high] \
        [sizing::level_margin 1.089 1 $low $high]] {format %.4f $margin}
} -result {0.0000 0.0000 -0.0010}

test bench_sizing-4.3 {a variant short at the first corner only is rejected} -body {
    set values [dict create]
    foreach corner $three_corners {
        dict set values $corner [static_levels zi_mq_nand2_1 {}]
    }
    dict set values tt_027C_1v80 A1B1_Y 0.72
    set least [sizing::least_margin [sizing::dc_readings zi_mq_nand2_1 {A B} $values $low $high]]
    list [lrange $least 1 end] [sizing::verdict [lindex $least 0] 0.2]
} -result {{tt_027C_1v80 A1B1 Y} fails_dc}

test bench_sizing-4.4 {a variant short at the last corner only is rejected} -body {
    set values [dict create]
    foreach corner $three_corners {
        dict set values $corner [static_levels zi_mq_nand2_1 {}]
    }
    dict set values sf_n40C_1v80 A0B1_Y 1.08
    set least [sizing::least_margin [sizing::dc_readings zi_mq_nand2_1 {A B} $values $low $high]]
    list [lrange $least 1 end] [sizing::verdict [lindex $least 0] 0.2]
} -result {{sf_n40C_1v80 A0B1 Y} fails_dc}

test bench_sizing-4.5 {a missing static level fails} -body {
    set levels [dict remove [static_levels zi_mq_xor2_1 {}] A1B0_BN]
    sizing::dc_readings zi_mq_xor2_1 {A B} [dict create ss_n40C_1v80 $levels] $low $high
} -returnCodes error -result {sizing: no level of BN for A1B0 at ss_n40C_1v80}

test bench_sizing-4.6 {an XOR that holds every level behind 200 MHz drivers but leaves AN short with A at the low is rejected} -body {
    set runs {sf_n40C_1v80/f200 sf_n40C_1v80/200MHz}
    lassign [swing_results $runs "" ""] results held
    set swing [sizing::swing_margin $results $runs {5e-15 7.5e-15} $held $low $high]
    lassign [sizing::energy_summary zi_mq_xor2_1 [dict create sf_n40C_1v80 [energy_measures 1.3e-13]] $low $high] \
        energy readings
    set settled [sizing::least_margin $readings]
    set values [dict create sf_n40C_1v80 [static_levels zi_mq_xor2_1 {A0B0_AN 0.58 A0B1_AN 0.58}]]
    set dc [sizing::least_margin [sizing::dc_readings zi_mq_xor2_1 {A B} $values $low $high]]
    list [format %.2f [lindex $swing 0]] [format %.2f [lindex $settled 0]] [format %.2f [lindex $dc 0]] \
        [lrange $dc 1 end] [sizing::verdict [lindex $dc 0] [lindex $swing 0]] \
        [sizing::pick [list [list xor $energy [lindex $dc 0] [lindex $swing 0]]]]
} -result {0.21 0.16 -0.51 {sf_n40C_1v80 A0B0 AN} fails_dc {}}

# Swing
test bench_sizing-5.1 {a variant whose swing is short at the first corner only is rejected} -body {
    set runs {ff_n40C_1v80/f4 ff_n40C_1v80/4MHz tt_027C_1v80/f4 tt_027C_1v80/4MHz fs_125C_1v80/f400 fs_125C_1v80/400MHz}
    lassign [swing_results $runs ff_n40C_1v80/f4 1.07] results held
    set swing [sizing::swing_margin $results $runs {5e-15 7.5e-15} $held $low $high]
    list [format %.3f [lindex $swing 0]] [lindex $swing 1] [sizing::verdict 0.1 [lindex $swing 0]]
} -result {-0.020 ff_n40C_1v80/4MHz/5fF/high fails_swing}

test bench_sizing-5.4 {the swing check takes the bench's loads up to max_capacitance and the receiver} -body {
    list [sizing::swing_loads 7.5e-15] [sizing::swing_loads 20e-15] [sizing::swing_loads 19.9e-15]
} -result {{1e-15 5e-15 7.5e-15 receiver} {1e-15 5e-15 20e-15 receiver} {1e-15 5e-15 19.9e-15 receiver}}

test bench_sizing-5.2 {a variant whose swing is short at the last corner only is rejected} -body {
    set runs {ff_n40C_1v80/f4 ff_n40C_1v80/4MHz tt_027C_1v80/f4 tt_027C_1v80/4MHz fs_125C_1v80/f400 fs_125C_1v80/400MHz}
    lassign [swing_results $runs fs_125C_1v80/f400 1.07] results held
    set swing [sizing::swing_margin $results $runs {5e-15 7.5e-15} $held $low $high]
    list [format %.3f [lindex $swing 0]] [lindex $swing 1] [sizing::verdict 0.1 [lindex $swing 0]]
} -result {-0.020 fs_125C_1v80/400MHz/5fF/high fails_swing}

test bench_sizing-5.3 {the worse of the held high and the held low sets the margin} -body {
    set runs {tt_027C_1v80/f10 tt_027C_1v80/10MHz}
    lassign [swing_results $runs "" ""] results held
    set name [lindex [swing::names $held 2] end]
    dict set results tt_027C_1v80/f10 p0 $name 0.69
    sizing::swing_margin $results $runs {5e-15 7.5e-15} $held $low $high
} -result {0.010000000000000009 tt_027C_1v80/10MHz/7.5fF/low}

# Energy
test bench_sizing-6.1 {energy per data cycle is the mean over the corners, cell and drivers} -body {
    set values [dict create tt_027C_1v80 [energy_measures 1.0e-13] ss_n40C_1v80 [energy_measures 1.3e-13]]
    dict set values ss_n40C_1v80 settled7 1.11
    lassign [sizing::energy_summary zi_mq_xor2_1 $values $low $high] energy readings
    list [format %.3f $energy] [lrange [sizing::least_margin $readings] 1 end]
} -result {45.000 {ss_n40C_1v80 bit7}}

# Run results
test bench_sizing-7.1 {every run's measures are read} -body {
    set log [file join $cases energy_good.out]
    sizing::collect [dict create energy/a/tt_027C_1v80 [list ok $log 1.0]] \
        [dict create energy/a/tt_027C_1v80 {cell drivers settled6}]
} -result {energy/a/tt_027C_1v80 {p0 {cell 1.05e-13 drivers 1.7e-14 settled6 1.41}}}

test bench_sizing-7.2 {a run without a result fails the study} -body {
    set log [file join $cases energy_good.out]
    sizing::collect [dict create energy/a/tt_027C_1v80 [list ok $log 1.0]] \
        [dict create energy/a/tt_027C_1v80 {cell drivers} energy/a/ss_n40C_1v80 {cell drivers}]
} -returnCodes error -result "sizing: 1 of 2 runs failed\nenergy/a/ss_n40C_1v80: no result"

test bench_sizing-7.3 {a garbled value fails the study with its run} -body {
    set log [file join $cases energy_garbled.out]
    sizing::collect [dict create energy/a/tt_027C_1v80 [list ok $log 1.0]] \
        [dict create energy/a/tt_027C_1v80 {cell drivers}]
} -returnCodes error -match glob -result "sizing: 1 of 1 runs failed\nenergy/a/tt_027C_1v80: measure: garbled value '1.05e-13x' for cell*"

test bench_sizing-7.4 {a missing measure fails the study with its run} -body {
    set log [file join $cases energy_short.out]
    sizing::collect [dict create energy/a/tt_027C_1v80 [list ok $log 1.0]] \
        [dict create energy/a/tt_027C_1v80 {cell drivers}]
} -returnCodes error -match glob -result "*energy/a/tt_027C_1v80: measure: no value for drivers*"

test bench_sizing-7.5 {a failed run fails the study} -body {
    sizing::collect [dict create dc/sf_n40C_1v80/batch0 {{ngspice failed: timestep too small} run.log 1.0}] \
        [dict create dc/sf_n40C_1v80/batch0 {v0_A0_Y}]
} -returnCodes error -result "sizing: 1 of 1 runs failed\ndc/sf_n40C_1v80/batch0: ngspice failed: timestep too small (see run.log)"

test bench_sizing-7.6 {many failed runs are counted in full and the first twenty named} -body {
    set outcome [dict create]
    set names [dict create]
    for {set index 0} {$index < 25} {incr index} {
        dict set outcome dc/tt_027C_1v80/batch$index {{ngspice failed: no include file} run.log 1.0}
        dict set names dc/tt_027C_1v80/batch$index {v0_A0_Y}
    }
    catch {sizing::collect $outcome $names} message
    set lines [split $message \n]
    list [lindex $lines 0] [llength $lines] [lindex $lines 20] [lindex $lines end]
} -result {{sizing: 25 of 25 runs failed} 22 {dc/tt_027C_1v80/batch19: ngspice failed: no include file (see run.log)} {and 5 more}}

test bench_sizing-7.7 {a garbled margin is never a pass} -body {
    list [catch {sizing::verdict 0.1x 0.1} one] $one [catch {sizing::least_margin {{0.1 a} {x b}}} two] $two
} -result {1 {sizing: garbled static margin '0.1x'} 1 {sizing: garbled margin in 'x b'}}

# Verdict and choice
test bench_sizing-8.1 {the verdict takes the static margin first, then the swing} -body {
    list [sizing::verdict -0.01 0.2] [sizing::verdict 0.01 ""] [sizing::verdict 0.01 -0.01] [sizing::verdict 0.0 0.0]
} -result {fails_dc unchecked fails_swing passes}

test bench_sizing-8.2 {the least energy wins whichever comes first} -body {
    list [sizing::pick {{a 40.1 0.1 0.1} {b 40.0 0.1 0.1}}] [sizing::pick {{b 40.0 0.1 0.1} {a 40.1 0.1 0.1}}]
} -result {{b 40.0 0.1 0.1} {b 40.0 0.1 0.1}}

test bench_sizing-8.3 {a variant just short of a target is never chosen, one exactly at it is} -body {
    list [sizing::pick {{a 38.0 -0.001 0.2} {b 40.0 0.0 0.0}}] [sizing::pick {{a 38.0 0.2 -0.001} {b 40.0 0.0 0.0}}]
} -result {{b 40.0 0.0 0.0} {b 40.0 0.0 0.0}}

test bench_sizing-8.4 {none that passes gives none} -body {
    sizing::pick {{a 38.0 -0.001 0.2} {b 40.0 0.2 -0.2} {c 36.0 0.2 {}}}
} -result {}

test bench_sizing-8.5 {a garbled energy fails} -body {
    sizing::pick {{a 38.0x 0.1 0.1}}
} -returnCodes error -result {sizing: garbled energy '38.0x' of a}

test bench_sizing-8.6 {the table lists measured variants by energy before the static failures} -body {
    set rows {}
    foreach {name dc energy swing verdict} {a 0.1 36.2 0.01 passes b 0.2 35.1 -0.02 fails_swing c -0.3 {} {} fails_dc} {
        lappend rows [dict create name $name dc $dc dc_at sf_n40C_1v80/A0/Y energy $energy swing $swing \
            swing_at [expr {$swing eq "" ? "" : "fs_125C_1v80/4MHz/5fF/low"}] settled "" settled_at "" \
            step "" step_at "" drive "" drive_at "" depth "" depth_at "" verdict $verdict]
    }
    lmap line [lrange [split [sizing::table $rows] \n] 1 end] {lmap field {0 3 4 14} {lindex $line $field}}
} -result {{b 35.100 -0.0200 fails_swing} {a 36.200 0.0100 passes} {c - - fails_dc}}

# Checks after the swing
proc settle_levels {cell slots changes} {
    set levels [dict create]
    set index 0
    foreach slot $slots {
        lassign $slot vphi vector read
        if {$read} {
            foreach {node function} [dict get $sizing::driven_nodes $cell] {
                set value [deck::evaluate $function $vector]
                dict set levels s${index}_$node [expr {$value ? 1.40 : 0.30}]
            }
        }
        incr index
    }
    return [dict merge $levels $changes]
}

test bench_sizing-9.1 {the settling slots walk the XOR with VPHI high, then change each vector with VPHI low} -body {
    set slots [sizing::settle_slots {A B} A^B]
    list [llength $slots] [llength [lsearch -all -index 2 $slots 1]] [lindex $slots 0] [lrange $slots 9 11]
} -result {36 18 {1 {A 0 B 0} 1} {{0 {A 0 B 0} 0} {0 {A 0 B 0} 0} {1 {A 0 B 0} 1}}}

test bench_sizing-9.2 {the settling deck moves VPHI and the inputs at slot starts and reads each node late in every slot with VPHI high} -body {
    set slots {{1 {A 0 B 0} 1} {0 {A 0 B 0} 0} {0 {A 1 B 0} 0} {1 {A 1 B 0} 1}}
    lassign [sizing::settle_deck zi_mq_xor2_1 {A B Y VPHI VPHIB VPWR VGND} {A B} Y $slots \
        [deck::corner sf_n40C_1v80] [file join $cases xor2.cdl] $low $high] text probes
    list [regexp -inline {vvphi vphi 0 pwl\([^)]*\)} $text] [regexp -inline {vvphib vphib 0 pwl\([^)]*\)} $text] \
        [regexp -inline {vin_a in_a 0 pwl\([^)]*\)} $text] [regexp -inline {vin_b in_b 0 pwl\([^)]*\)} $text] \
        [regexp -all -inline {meas tran s3_AN find v\(xdut.an\) at=\S+} $text] $probes
} -result {{{vvphi vphi 0 pwl(0 1.8 6e-09 1.8 6.06e-09 0 1.8e-08 0 1.806e-08 1.8)}} {{vvphib vphib 0 pwl(0 0 6e-09 0 6.06e-09 1.8 1.8e-08 1.8 1.806e-08 0)}} {{vin_a in_a 0 pwl(0 0.7 1.2e-08 0.7 1.206e-08 1.09)}} {{vin_b in_b 0 pwl(0 0.7)}} {{meas tran s3_AN find v(xdut.an) at=2.34e-08}} {s0_Y s0_AN s0_BN s3_Y s3_AN s3_BN}}

test bench_sizing-9.3 {a variant that settles late at the first corner only is rejected} -body {
    set slots [sizing::settle_slots {A B} A^B]
    set values [dict create]
    foreach corner $three_corners {
        dict set values $corner [settle_levels zi_mq_xor2_1 $slots {}]
    }
    dict set values tt_027C_1v80 s1_Y 1.08
    set least [sizing::least_margin [sizing::settle_readings zi_mq_xor2_1 $slots $values $low $high]]
    list [format %.3f [lindex $least 0]] [lrange $least 1 end] \
        [sizing::verdict 0.1 0.1 [list [list step [lindex $least 0]]]]
} -result {-0.010 {tt_027C_1v80 1:A0B1 Y} fails_step}

test bench_sizing-9.4 {a variant that settles late at the last corner only, after VPHI rises, is rejected} -body {
    set slots [sizing::settle_slots {A B} A^B]
    set values [dict create]
    foreach corner $three_corners {
        dict set values $corner [settle_levels zi_mq_xor2_1 $slots {}]
    }
    dict set values sf_n40C_1v80 s35_BN 1.085
    set least [sizing::least_margin [sizing::settle_readings zi_mq_xor2_1 $slots $values $low $high]]
    list [format %.3f [lindex $least 0]] [lrange $least 1 end]
} -result {-0.005 {sf_n40C_1v80 35:A0B0 BN}}

test bench_sizing-9.5 {a missing settled level fails} -body {
    set slots [sizing::settle_slots {A B} A^B]
    set levels [dict remove [settle_levels zi_mq_xor2_1 $slots {}] s3_AN]
    sizing::settle_readings zi_mq_xor2_1 $slots [dict create ss_n40C_1v80 $levels] $low $high
} -returnCodes error -result {sizing: no settled level of AN in slot 3 at ss_n40C_1v80}

test bench_sizing-9.6 {the first short check names the verdict, whether or not the swing ran} -body {
    list [sizing::verdict 0.1 0.1 {{step -0.01} {drive -0.2}}] [sizing::verdict 0.1 0.1 {{step 0.01} {drive -0.2}}] \
        [sizing::verdict 0.1 0.1 {{step 0.01} {drive ""}}] [sizing::verdict 0.1 0.1 {{step 0.0} {drive 0.0} {depth 0}}] \
        [sizing::verdict 0.1 0.1 {{step 0.1} {drive 0.1} {depth -1}}] [sizing::verdict 0.1 "" {{step 0.1} {drive -0.1}}] \
        [sizing::verdict 0.1 "" {{step 0.1} {drive 0.1}}]
} -result {fails_step fails_drive unchecked passes fails_depth fails_drive unchecked}

test bench_sizing-9.7 {a garbled later margin is never a pass} -body {
    sizing::verdict 0.1 0.1 {{step 0.1} {drive 0.1y}}
} -returnCodes error -result {sizing: garbled drive margin '0.1y'}

test bench_sizing-9.8 {the least energy that fails a later check is passed over, whichever comes first} -body {
    set weak {a 38.0 0.2 0.1 {{step 0.1} {drive -0.05}}}
    set strong {b 40.0 0.1 0.1 {{step 0.1} {drive 0.05}}}
    list [lindex [sizing::pick [list $weak $strong]] 0] [lindex [sizing::pick [list $strong $weak]] 0]
} -result {b b}

test bench_sizing-9.9 {the depth rules come from the library's chain rows} -body {
    sizing::depth_rules [config::read_toml [file join $root signoff library.toml]]
} -result {depth_200 4 depth_400 2 depth_200_max 2 depth_400_max 1}

test bench_sizing-9.10 {a library without a chain row or with a fractional depth fails} -body {
    list [catch {sizing::depth_rules {spec {{figure energy.margin_d1 min 0}}}} one] $one \
        [catch {sizing::depth_rules {spec {{figure chain.depth_200 min 3.5}}}} two] $two
} -result {1 {sizing: signoff/library.toml states no depth rule} 1 {sizing: chain row chain.depth_200 has no whole least depth}}

cleanupTests
