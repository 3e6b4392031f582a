# Mismatch bench, without ngspice

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches mismatch.tcl]
set cases [file join $root tests cases mismatch]

set held {{3 1} {5 0} {7 1} {9 0}}
set options {-cell zi_mq_inv_1 -corner sf_125C_1v80 -frequency 4e6 -load 5e-15}

# One run's measures of the inverter walk at one load
proc run {high3 low5 high7 low9} {
    return [dict create p0 [dict create high3_0 $high3 low5_0 $low5 high7_0 $high7 low9_0 $low9]]
}

# A context of the extracted inverter from the bench cases, without the kit
proc context {} {
    set netlist [file join $::root tests cases benches extracted zi_mq_inv_1.spice]
    return [dict create cell zi_mq_inv_1 inputs A output Y function !A netlist $netlist \
        driver_netlist $netlist corner [deck::corner sf_125C_1v80] \
        header [read_case header.sp]]
}

proc read_case {name} {
    set chan [open [file join $::cases $name] r]
    set text [read $chan]
    close $chan
    return $text
}

# Runs the bench and returns its exit status and the figures it printed
proc bench {args} {
    set status [catch {exec tclsh [file join $::root benches mismatch.tcl] {*}$args 2>@1} output]
    return [list $status [regexp -all -line {^\w+ = } $output]]
}

test bench_mismatch-1.1 {a sample deck turns the mismatch on and carries its own seed} -body {
    set jobs [mismatch::jobs [context] 4e6 5e-15 [swing::vectors A !A] [mismatch::samples 1 2]]
    lassign [lindex $jobs 1] name text
    list $name [regexp -all -line {^\.param MC_MM_SWITCH=1$} $text] \
        [regexp -all -line {^\.param MC_MM_SWITCH=0$} $text] [regexp -all -line {^\.option seed=1$} $text]
} -result {sample0 1 0 1}

test bench_mismatch-1.2 {the nominal deck keeps the mismatch off and has no seed} -body {
    set jobs [mismatch::jobs [context] 4e6 5e-15 [swing::vectors A !A] [mismatch::samples 1 2]]
    lassign [lindex $jobs 0] name text
    list $name [regexp -all -line {^\.param MC_MM_SWITCH=0$} $text] \
        [regexp -all -line {^\.param MC_MM_SWITCH=1$} $text] [regexp -all -line {^\.option seed=} $text]
} -result {nominal 1 0 0}

test bench_mismatch-1.3 {two samples have different seeds} -body {
    set jobs [mismatch::jobs [context] 4e6 5e-15 [swing::vectors A !A] [mismatch::samples 7 2]]
    lmap job [lrange $jobs 1 end] {
        regexp -line {^\.option seed=(\d+)$} [lindex $job 1] -> seed
        set seed
    }
} -result {7 8}

test bench_mismatch-1.4 {the decks differ only in the switch and the seed} -body {
    set jobs [mismatch::jobs [context] 4e6 5e-15 [swing::vectors A !A] [mismatch::samples 1 1]]
    set sample [lindex $jobs 1 1]
    regsub -line {^\.param MC_MM_SWITCH=1\n\.option seed=1$} $sample ".param MC_MM_SWITCH=0" sample
    expr {$sample eq [lindex $jobs 0 1]}
} -result 1

test bench_mismatch-1.5 {a header without the switch fails} -body {
    mismatch::header ".param MC_PR_SWITCH=0\n" 1
} -returnCodes error -result {mismatch: the deck header sets MC_MM_SWITCH=0 0 times, not once}

test bench_mismatch-2.1 {mean and sigma of three levels} -body {
    set values {0.60 0.62 0.64}
    list [format %.6f [mismatch::mean $values]] [format %.6f [mismatch::sigma $values]]
} -result {0.620000 0.020000}

test bench_mismatch-2.2 {sigma divides by n - 1} -body {
    format %.6f [mismatch::sigma {1.10 1.20}]
} -result 0.070711

test bench_mismatch-2.3 {one level gives no sigma} -body {
    mismatch::sigma {0.6}
} -returnCodes error -result {mismatch: 1 values, at least 2 needed}

test bench_mismatch-2.4 {a garbled level fails the statistics} -body {
    mismatch::mean {0.60 0.6x}
} -returnCodes error -result {mismatch: garbled value '0.6x'}

# Levels as {name high low}
set first {{sample0 1.20 0.68} {sample1 1.25 0.62} {sample2 1.22 0.64}}
set last {{sample0 1.25 0.62} {sample1 1.22 0.64} {sample2 1.20 0.68}}

test bench_mismatch-3.1 {the least high and the greatest low come first} -body {
    set figures [mismatch::figures $first 0.65 1.13]
    list [dict get $figures least_high] [dict get $figures greatest_low]
} -result {{1.20 sample0} {0.68 sample0}}

test bench_mismatch-3.2 {the least high and the greatest low come last} -body {
    set figures [mismatch::figures $last 0.65 1.13]
    list [dict get $figures least_high] [dict get $figures greatest_low]
} -result {{1.20 sample2} {0.68 sample2}}

test bench_mismatch-3.3 {the greatest low first and the least high last} -body {
    set figures [mismatch::figures {{sample0 1.25 0.68} {sample1 1.22 0.62} {sample2 1.20 0.64}} 0.65 1.13]
    list [dict get $figures least_high] [dict get $figures greatest_low]
} -result {{1.20 sample2} {0.68 sample0}}

test bench_mismatch-4.1 {a low exactly at the stated low is inside} -body {
    mismatch::beyond {0.60 0.65} 0.65 above
} -result 0

test bench_mismatch-4.2 {a low 1 mV over the stated low is outside} -body {
    mismatch::beyond {0.60 0.651} 0.65 above
} -result 1

test bench_mismatch-4.3 {a high exactly at the stated high is inside} -body {
    mismatch::beyond {1.20 1.13} 1.13 below
} -result 0

test bench_mismatch-4.4 {a high 1 mV under the stated high is outside} -body {
    mismatch::beyond {1.20 1.129} 1.13 below
} -result 1

test bench_mismatch-4.5 {the counts of a set of samples} -body {
    set figures [mismatch::figures {{sample0 1.129 0.651} {sample1 1.13 0.65} {sample2 1.12 0.66}} 0.65 1.13]
    list [dict get $figures highs_below] [dict get $figures lows_above]
} -result {2 2}

test bench_mismatch-5.1 {a sample's held levels are the least high and the greatest low} -body {
    mismatch::held_levels [dict create sample3 [run 1.25 0.61 1.24 0.63]] sample3 $held 5e-15
} -result {1.24 0.63}

test bench_mismatch-5.2 {a sample without a result fails} -body {
    mismatch::held_levels [dict create sample2 [run 1.25 0.61 1.24 0.63]] sample3 $held 5e-15
} -returnCodes error -result {mismatch: no result for sample3}

test bench_mismatch-5.3 {a sample without one held level fails} -body {
    set results [dict create sample3 [run 1.25 0.61 1.24 0.63]]
    dict unset results sample3 p0 low9_0
    mismatch::held_levels $results sample3 $held 5e-15
} -returnCodes error -match glob -result {mismatch: sample3: *low9_0*}

test bench_mismatch-5.4 {a garbled level fails} -body {
    mismatch::held_levels [dict create sample3 [run 1.25 0.6x 1.24 0.63]] sample3 $held 5e-15
} -returnCodes error -result {mismatch: sample3 gives a garbled low5_0 '0.6x'}

test bench_mismatch-5.5 {a garbled level in a run's output fails} -body {
    measure::read [file join $cases garbled.out] p0 [swing::names $held 1]
} -returnCodes error -match glob -result {measure: garbled value '0.6x' for low5_0*}

test bench_mismatch-5.6 {a run's output is read into a sample's levels} -body {
    set names [swing::names $held 1]
    set results [dict create sample4 [measure::read [file join $cases good.out] p0 $names]]
    mismatch::held_levels $results sample4 $held 5e-15
} -result {1.24586 0.667925}

test bench_mismatch-6.1 {the summary lists each sample, the nominal and the figures} -body {
    set figures [mismatch::figures $first 0.65 1.13]
    mismatch::summary title [mismatch::samples 1 3] $first {1.25 0.64} $figures 0.65 1.13
} -result {title

run              seed       high        low
sample0             1     1.2000     0.6800
sample1             2     1.2500     0.6200
sample2             3     1.2200     0.6400
nominal             -     1.2500     0.6400
mean                      1.2233     0.6467
sigma                     0.0252     0.0306

least high     1.2000 V (sample0)
greatest low   0.6800 V (sample0)
highs below 1.13 V: 0 of 3
lows above 0.65 V: 1 of 3
}

test bench_mismatch-7.1 {the options take their defaults} -body {
    set parsed [mismatch::options $options]
    list [dict get $parsed samples] [dict get $parsed seed] [dict get $parsed rest]
} -result {30 1 {-cell zi_mq_inv_1 -corner sf_125C_1v80}}

test bench_mismatch-7.2 {a cell must be named} -body {
    mismatch::options {-corner sf_125C_1v80 -frequency 4e6 -load 5e-15}
} -returnCodes error -result {mismatch: no cell; give -cell NAME}

test bench_mismatch-7.3 {no samples fail} -body {
    mismatch::options [concat $options -samples 0]
} -returnCodes error -result {mismatch: -samples 0 is not a count of two or more}

test bench_mismatch-7.4 {a garbled frequency fails} -body {
    mismatch::options {-cell zi_mq_inv_1 -corner sf_125C_1v80 -frequency 4e6x -load 5e-15}
} -returnCodes error -result {mismatch: -frequency 4e6x is not a frequency in Hz}

test bench_mismatch-7.5 {a missing load fails} -body {
    mismatch::options {-cell zi_mq_inv_1 -corner sf_125C_1v80 -frequency 4e6}
} -returnCodes error -result {mismatch: no load; give -load F}

test bench_mismatch-7.6 {a seed of zero fails} -body {
    mismatch::options [concat $options -seed 0]
} -returnCodes error -result {mismatch: -seed 0 is not a positive whole number}

test bench_mismatch-7.7 {an option without its value fails} -body {
    mismatch::options [concat $options -samples]
} -returnCodes error -result {mismatch: -samples needs a value}

test bench_mismatch-7.8 {a bench without a cell exits non-zero and prints no figure} -body {
    bench -corner sf_125C_1v80 -frequency 4e6 -load 5e-15
} -result {1 0}

test bench_mismatch-7.9 {a bench at an unknown corner exits non-zero and prints no figure} -body {
    bench -cell zi_mq_inv_1 -corner nokit_125C_1v80 -frequency 4e6 -load 5e-15 -out [makeDirectory nokit]
} -cleanup {
    removeDirectory nokit
} -result {1 0}

test bench_mismatch-7.10 {a bench on an unknown cell exits non-zero and prints no figure} -body {
    bench -cell nokit -corner sf_125C_1v80 -frequency 4e6 -load 5e-15 -out [makeDirectory nokit]
} -cleanup {
    removeDirectory nokit
} -result {1 0}

cleanupTests
