# Input edges drawn from the [models] waveform, as ngspice pwl text

namespace eval edge {}

# Share of the edge's duration between two shares of its swing, by linear
# interpolation of the waveform points, the way a pwl source draws them
proc edge::span {waveform {low 0.1} {high 0.9}} {
    return [expr {[crossing $waveform $high] - [crossing $waveform $low]}]
}

proc edge::crossing {waveform share} {
    set previous [lindex $waveform 0]
    foreach point [lrange $waveform 1 end] {
        lassign $previous t0 v0
        lassign $point t1 v1
        if {$share >= $v0 && $share <= $v1 && $v1 > $v0} {
            return [expr {$t0 + ($share - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
        }
        set previous $point
    }
    error "edge: the waveform never reaches $share of its swing"
}

# Whole duration of an edge whose 10 to 90 percent time is slew
proc edge::duration {waveform slew} {
    return [expr {$slew / [span $waveform]}]
}

# Points of one edge centred on time center, as quoted ngspice expressions.
# Arguments are numbers or expressions of .param names.
proc edge::points {waveform center duration from to} {
    set text {}
    foreach point $waveform {
        lassign $point share level
        set offset [format %.6g [expr {$share - 0.5}]]
        lappend text "'($center)+($duration)*($offset)'" \
            "'($from)+(($to)-($from))*[format %.6g $level]'"
    }
    return $text
}

# A pwl source that starts at level initial and then runs through edges, each
# {center duration from to}
proc edge::source {waveform name plus minus initial edges} {
    set points [list 0 "'$initial'"]
    foreach edge $edges {
        lappend points {*}[points $waveform {*}$edge]
    }
    return "$name $plus $minus pwl([join $points { }])"
}
