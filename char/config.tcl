# Values the characteriser shares with the sign-off configuration

namespace eval config {}

# Reads the few keys we need from the sign-off configuration: [models]
# waveform, the levels of each [[cell]], the names of the corners and the
# name, figure and bounds of each [[spec]] row. Values are written there
# once, so that signoff and the characteriser drive the same edge at the
# same levels and corners.
proc config::read_toml {file} {
    if {![file isfile $file]} {
        error "config: no file $file"
    }
    set chan [open $file r]
    set text [read $chan]
    close $chan

    # join continuation lines of arrays
    set joined ""
    set depth 0
    foreach line [split $text \n] {
        regsub {\s+#.*$} $line "" line
        if {[regexp {^\s*#} $line]} {
            continue
        }
        append joined $line
        incr depth [expr {[regexp -all {\[} $line] - [regexp -all {\]} $line]}]
        incr depth [expr {[regexp -all {\{} $line] - [regexp -all {\}} $line]}]
        append joined [expr {$depth > 0 ? " " : "\n"}]
    }

    set section ""
    set cell ""
    set data [dict create waveform {} levels {} corners {} spec {}]
    set row ""
    foreach line [split $joined \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\[\[(\w+)\]\]$} $line -> section] || [regexp {^\[([\w.]+)\]$} $line -> section]} {
            set cell ""
            if {$row ne ""} {
                dict lappend data spec $row
            }
            set row ""
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            continue
        }
        if {$section eq "corner" && $key eq "name"} {
            if {![regexp {^"(\w+)"$} $value -> corner]} {
                error "config: garbled corner name $value in $file"
            }
            dict lappend data corners $corner
        } elseif {$section eq "cell" && $key eq "name"} {
            if {![regexp {^"(\w+)"$} $value -> cell]} {
                error "config: garbled cell name $value in $file"
            }
        } elseif {$section eq "cell" && $key eq "levels"} {
            if {$cell eq ""} {
                error "config: levels before the cell name in $file"
            }
            dict set data levels $cell [parse_levels $value $file]
        } elseif {$section eq "models" && $key eq "waveform"} {
            dict set data waveform [parse_waveform $value $file]
        } elseif {$section eq "spec" && $key in {name figure}} {
            if {![regexp {^"([\w.]+)"$} $value -> word]} {
                error "config: garbled spec $key $value in $file"
            }
            dict set row $key $word
        } elseif {$section eq "spec" && $key in {min max}} {
            if {![string is double -strict $value]} {
                error "config: garbled spec $key $value in $file"
            }
            dict set row $key $value
        }
    }
    if {$row ne ""} {
        dict lappend data spec $row
    }
    return $data
}

# {A = [0.62, 1.16], Y = [0.62, 1.16]} -> A {0.62 1.16} Y {0.62 1.16}
proc config::parse_levels {value file} {
    set levels [dict create]
    set body [string trim $value]
    if {![regexp {^\{(.*)\}$} $body -> body]} {
        error "config: garbled levels $value in $file"
    }
    foreach item [regexp -all -inline {\w+\s*=\s*\[[^\]]*\]} $body] {
        regexp {(\w+)\s*=\s*\[([^\]]*)\]} $item -> pin pair
        set numbers [split [string map {" " ""} $pair] ,]
        if {[llength $numbers] != 2} {
            error "config: levels of $pin must be a pair in $file"
        }
        foreach number $numbers {
            if {![string is double -strict $number]} {
                error "config: garbled level $number of $pin in $file"
            }
        }
        dict set levels $pin $numbers
    }
    if {[dict size $levels] == 0} {
        error "config: garbled levels $value in $file"
    }
    return $levels
}

# [[0, 0], [0.5, 0.5], [1, 1]] -> {0 0} {0.5 0.5} {1 1}
proc config::parse_waveform {value file} {
    set points {}
    foreach pair [regexp -all -inline {\[\s*[^\[\]]*\]} $value] {
        set numbers [split [string map {" " "" "\[" "" "\]" ""} $pair] ,]
        if {[llength $numbers] != 2
                || ![string is double -strict [lindex $numbers 0]]
                || ![string is double -strict [lindex $numbers 1]]} {
            error "config: garbled waveform point $pair in $file"
        }
        lappend points $numbers
    }
    if {[llength $points] < 2} {
        error "config: the waveform in $file needs at least two points"
    }
    lassign [lindex $points 0] t0 v0
    lassign [lindex $points end] t1 v1
    if {$t0 != 0 || $v0 != 0 || $t1 != 1 || $v1 != 1} {
        error "config: the waveform in $file must run from (0, 0) to (1, 1)"
    }
    set last -1
    foreach point $points {
        if {[lindex $point 0] <= $last} {
            error "config: waveform times in $file must rise"
        }
        set last [lindex $point 0]
    }
    return $points
}
