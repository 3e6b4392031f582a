# ngspice decks for MQSERL cells

namespace eval deck {
    variable vdd 1.8
    # 10 to 90 percent time of the preset edges that put a cell in its start state
    variable preset_slew 50e-12
    variable options ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=8e-10"
    # Kit model files under libs.tech/combined, PROCESS standing for the
    # corner's process. Our cells hold only the 1.8 V fets, so the bjt,
    # diode, resistor, capacitor and corner files are left out.
    variable model_files {
        continuous/parameters_fet_PROCESS
        continuous/parameters_res_nom
        continuous/parameters_cap_nom
        continuous/models_global
        continuous/models_fet
    }
}

# tt_027C_1v80 -> process tt, temperature 27
proc deck::corner {name} {
    if {![regexp {^(tt|ff|ss|sf|fs)_(n?)(\d+)C_(\d)v(\d\d)$} $name -> process sign degrees volts hundredths]} {
        error "deck: corner name $name is not PROCESS_TEMPERATUREC_VOLTAGE"
    }
    set temperature [expr {[scan $degrees %d] * ($sign eq "n" ? -1 : 1)}]
    return [dict create name $name process $process temperature $temperature \
        vdd [expr {$volts + $hundredths / 100.0}]]
}

# Head of every deck
proc deck::header {title corner netlist} {
    set paths [model_paths [dict get $corner process]]
    set text "* $title\n"
    foreach name {MC_MM_SWITCH MC_PR_SWITCH} {
        append text ".param $name=0\n"
    }
    foreach name {corner_factor process_mc_factor mismatch_factor} {
        append text ".param $name=1\n"
    }
    foreach path $paths {
        append text ".include $path\n"
    }
    append text ".temp [dict get $corner temperature]\n"
    append text ".include \"$netlist\"\n"
    return $text
}

proc deck::model_paths {process} {
    variable model_files
    if {![info exists ::env(PDK_ROOT)]} {
        error "deck: PDK_ROOT is not set"
    }
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    return [lmap file $model_files {
        file join $models [string map [list PROCESS $process] $file].spice
    }]
}

# Port order of a subcircuit, from its .subckt line
proc deck::ports {netlist cell} {
    if {![file isfile $netlist]} {
        error "deck: no netlist $netlist"
    }
    set chan [open $netlist r]
    set text [read $chan]
    close $chan
    regsub -all {\n\+} $text " " text
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $line -> ports]} {
            return [regexp -all -inline {[^\s=]+(?=\s|$)} [regsub -all {\S+=\S+} $ports ""]]
        }
    }
    error "deck: no subcircuit $cell in $netlist"
}

proc deck::instance {name cell ports nets} {
    set line "$name"
    foreach port $ports {
        if {![dict exists $nets $port]} {
            error "deck: port $port of $cell has no net"
        }
        append line " " [dict get $nets $port]
    }
    return "$line $cell"
}

# Every input vector as a dict of pin values
proc deck::vectors {inputs} {
    set vectors {{}}
    foreach pin $inputs {
        set longer {}
        foreach vector $vectors {
            lappend longer [dict merge $vector [dict create $pin 0]]
            lappend longer [dict merge $vector [dict create $pin 1]]
        }
        set vectors $longer
    }
    return $vectors
}

# Function in Liberty notation (!, &, |, ^ and parentheses) at one vector
proc deck::evaluate {function vector} {
    set expression $function
    dict for {pin value} $vector {
        regsub -all "\\m$pin\\M" $expression $value expression
    }
    if {[regexp {[A-Za-z_]} $expression]} {
        error "deck: function $function names a pin outside [dict keys $vector]"
    }
    return [expr "($expression) ? 1 : 0"]
}

proc deck::level {levels pin value} {
    return [lindex [dict get $levels $pin] $value]
}

proc deck::vector_name {vector} {
    set name ""
    dict for {pin value} $vector {
        append name $pin$value
    }
    return $name
}

# An input driven the way a closed MQSERL cell leaves it at the stated swing,
# and an open one pulls it: a 1 sits at the stated high and rises with VPHI
# above it, a 0 sits at the stated low and falls with VPHIB below it. data is
# a full-rail net that carries the value and blends the two along its edge.
proc deck::driven_input {name net data vphi vphib low high} {
    variable vdd
    set share "v($data)/$vdd"
    return "$name $net 0 V = (1-$share)*min($low, v($vphib)) + $share*max($high, v($vphi))"
}

# One tran line with its step count fixed: at least steps points over stop
proc deck::tran {stop resolution {steps 2000}} {
    set step [expr {min($resolution, $stop / $steps)}]
    return [format "tran %.6g %.9g 0 %.6g" [expr {$step / 10.0}] $stop $step]
}

proc deck::number {value} {
    return [format %.6g $value]
}
