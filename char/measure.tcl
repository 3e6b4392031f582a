# Reader for the result lines that our decks echo

namespace eval measure {}

# Decks print one line for each measure: result POINT NAME VALUE. A measure
# that ngspice could not take leaves VALUE empty, so a short line is a failed
# measure and never a zero. Returns a dict POINT -> NAME -> VALUE holding the
# expected points and names, or stops with an error.
proc measure::read {file points names} {
    if {![file isfile $file]} {
        error "measure: no output file $file"
    }
    set chan [open $file r]
    set text [::read $chan]
    close $chan

    set values [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp {^result(\s|$)} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 3} {
            lassign $fields - point name
            error "measure: $name failed at point $point ($file line $number)"
        }
        if {[llength $fields] != 4} {
            error "measure: garbled result line $number of $file: $line"
        }
        lassign $fields - point name value
        if {[string tolower $value] eq "failed"} {
            error "measure: $name failed at point $point ($file line $number)"
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "measure: garbled value '$value' for $name at point $point ($file line $number)"
        }
        if {[dict exists $values $point $name]} {
            error "measure: $name given twice at point $point ($file line $number)"
        }
        dict set values $point $name $value
    }

    set result [dict create]
    foreach point $points {
        foreach name $names {
            if {![dict exists $values $point $name]} {
                error "measure: no value for $name at point $point in $file"
            }
            dict set result $point $name [dict get $values $point $name]
        }
    }
    return $result
}
