# Measure reader of the characteriser

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char measure.tcl]
set cases [file join $root tests cases measure]

proc read_case {name} {
    measure::read [file join $::cases $name.out] {p0 p1} {delay_t0 slew_t0}
}

test char_measure-1.1 {every expected measure is read} -body {
    read_case good
} -result {p0 {delay_t0 4.51849E-10 slew_t0 1.8506E-10} p1 {delay_t0 6.96216E-10 slew_t0 5.3434E-10}}

test char_measure-2.1 {a line with an extra field fails} -body {
    read_case garbled
} -returnCodes error -match glob -result {measure: garbled result line 6 of *garbled.out: result p1 slew_t0*}

test char_measure-2.2 {a value that is no number fails} -body {
    read_case garbled_value
} -returnCodes error -match glob -result {measure: garbled value '5.34.34E-10' for slew_t0 at point p1*}

test char_measure-2.3 {a nan fails} -body {
    read_case nan
} -returnCodes error -match glob -result {measure: garbled value 'nan' for slew_t0 at point p1*}

test char_measure-3.1 {a missing measure fails} -body {
    read_case missing
} -returnCodes error -match glob -result {measure: no value for slew_t0 at point p1 in *missing.out}

test char_measure-3.2 {a failed measure fails} -body {
    read_case failed
} -returnCodes error -match glob -result {measure: slew_t0 failed at point p1*}

test char_measure-3.4 {a missing output file fails} -body {
    read_case no_such_run
} -returnCodes error -match glob -result {measure: no output file *no_such_run.out}

test char_measure-3.5 {a missing point fails} -body {
    measure::read [file join $cases good.out] {p0 p1 p2} {delay_t0}
} -returnCodes error -match glob -result {measure: no value for delay_t0 at point p2*}

cleanupTests
