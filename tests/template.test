# Template rules of the cell parameter files and implant bands

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout template.tcl]
set cases [file join $root tests cases template]

proc case {name} {
    return [zi::read_params [file join $::cases $name.params]]
}

test template-1.1 {a two-site cell with pins on the grid is accepted} -body {
    dict get [case good] width
} -result 0.92

test template-1.2 {every committed cell passes} -body {
    set names {}
    foreach path [lsort [glob [file join $root cells * *.params]]] {
        lappend names [dict get [zi::read_params $path] cell]
    }
    expr {"zi_mq_inv_1" in $names && "zi_tap_1" in $names}
} -result 1

test template-2.1 {a pin 10 nm off the grid fails} -body {
    case off_grid
} -returnCodes error -match glob -result {*pin Y at x = 0.70 um is off the site grid*}

test template-2.2 {a pin 0.1 nm off the grid fails} -body {
    case just_off_grid
} -returnCodes error -match glob -result {*pin Y at x = 0.6901 um is off the site grid*}

test template-2.3 {a pin beyond the right edge fails} -body {
    case pin_outside
} -returnCodes error -match glob -result {*pin Y at x = 0.69 um lies outside the cell*}

test template-2.4 {a pin reaching past the cell top fails} -body {
    case pin_too_tall
} -returnCodes error -match glob -result {*pin Y spans y 0.5 to 5.45 um*}

test template-2.5 {a pin reaching exactly the cell top is accepted} -body {
    dict get [case pin_full_height] pins Y y1
} -result 5.44

test template-3.1 {a width of 0.93 um fails} -body {
    case bad_width
} -returnCodes error -match glob -result {*width 0.93 um is not a multiple of 0.46 um*}

test template-3.2 {a width 0.1 nm past two sites fails} -body {
    case just_bad_width
} -returnCodes error -match glob -result {*width 0.9201 um is not a multiple of 0.46 um*}

test template-3.3 {a file with no width fails} -body {
    case no_width
} -returnCodes error -match glob -result {*has no 'width'*}

test template-4.1 {a missing parameter file fails} -body {
    case no_such_cell
} -returnCodes error -match glob -result {*no_such_cell.params is missing or unreadable*}

test template-4.2 {an unbalanced brace fails} -body {
    case garbled
} -returnCodes error -match glob -result {*is not a list of key and value pairs*}

test template-4.3 {an odd number of words fails} -body {
    case odd
} -returnCodes error -match glob -result {*is not a list of key and value pairs*}

test template-4.4 {a pin with no class fails} -body {
    case no_class
} -returnCodes error -match glob -result {*pin Y has no 'class'*}

test template-4.5 {a pin with a word for a coordinate fails} -body {
    case text_y
} -returnCodes error -match glob -result {*pin A y0 'half' is not a number*}

test template-4.6 {a parameter file naming another cell fails} -body {
    zi::open_cell [file join $cases good.tcl]
} -returnCodes error -match glob -result {*good.params describes case_good, not good*}

test template-5.1 {implant bands on the 0.01 um grid are kept} -body {
    zi::implants {{nsdm 0.19 0.98} {psdm 2.96 4.07}}
    set zi::implant_bands
} -result {{nsdm 0.19 0.98} {psdm 2.96 4.07}}

test template-5.2 {an implant band 5 nm off the grid fails} -body {
    zi::implants {{nsdm 0.19 0.975}}
} -returnCodes error -match glob -result {*implant band edge 0.975 um is off the 0.01 um grid*}

# device bands, each edge just past, on the edge, and the committed cells

set band_edges {lower_nfet {0.3 0.965} lower_pfet {1.5 2.35} upper_pfet {3.09 3.94} upper_nfet {4.475 5.14}}
set number 0
dict for {band edges} $band_edges {
    lassign $edges low high
    incr number
    test template-6.$number.1 "a device on both edges of the $band band is accepted" -body {
        zi::in_band device $band $low $high
    } -result {}
    test template-6.$number.2 "a device 0.005 um below the $band band fails" -body {
        zi::in_band device $band [expr {$low - 0.005}] $high
    } -returnCodes error -match glob -result "zi: device from y * leaves the $band band*"
    test template-6.$number.3 "a device 0.005 um above the $band band fails" -body {
        zi::in_band device $band $low [expr {$high + 0.005}]
    } -returnCodes error -match glob -result "zi: device from y * leaves the $band band*"
}

test template-6.5 {a band the template lacks fails} -body {
    zi::in_band device middle_pfet 2.0 2.2
} -returnCodes error -result {zi: no band middle_pfet}

test template-6.6 {the bands are those of the template document} -body {
    set chan [open [file join $root doc template.rst] r]
    set text [read $chan]
    close $chan
    set found {}
    foreach {label band} {{Lower nfet band} lower_nfet {Lower pfet band} lower_pfet
            {Upper pfet band} upper_pfet {Upper nfet band} upper_nfet} {
        regexp "\\* - $label\n     - (\\S+) to (\\S+)\n" $text -> low high
        lappend found [expr {[list $low $high] eq [dict get $zi::bands $band]}]
    }
    set found
} -result {1 1 1 1}

cleanupTests
