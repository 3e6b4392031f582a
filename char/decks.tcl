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
    # top-level subcircuits and models of each model file read so far
    variable defined [dict create]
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

# Head of every deck. A netlist that uses a device outside the model files
# fails here, before any deck is written.
proc deck::header {title corner netlist} {
    set paths [model_paths [dict get $corner process]]
    check_netlist $netlist $paths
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

# SPICE text as statements, without comment and blank lines and with every
# continuation line joined to the line it continues. The work is done by
# substitutions over the whole text, because a loop over the 80000 lines of
# models_fet.spice takes about 0.3 s against 0.07 s.
proc deck::statements {text} {
    regsub -all -line {^[ \t]+} $text\n "" text
    regsub -all -line {^(?:\*.*)?\n} $text "" text
    return [lrange [split [string map {"\n+" " "} $text] \n] 0 end-1]
}

# Top-level subcircuits and models of one model file, as a dict keyed by
# {subckt NAME} or {model NAME} in lower case. A binned model (NAME.1 and
# on) also counts as NAME. Anything defined inside a subcircuit is local to
# it and is not counted.
proc deck::defined_in {file} {
    if {![file isfile $file]} {
        error "deck: no model file $file"
    }
    set chan [open $file r]
    set text [read $chan]
    close $chan

    set names [dict create]
    set depth 0
    foreach statement [lsearch -all -inline -regexp [statements $text] {^\.}] {
        regexp {^(\S+)\s*(\S*)} $statement -> card name
        set card [string tolower $card]
        set name [string tolower $name]
        switch -- $card {
            .subckt - .model {
                if {$name eq ""} {
                    error "deck: $file has a $card without a name"
                }
                if {$depth == 0} {
                    set kind [string range $card 1 end]
                    dict set names [list $kind $name] 1
                    if {$kind eq "model" && [regexp {^(.+)\.\d+$} $name -> base]} {
                        dict set names [list model $base] 1
                    }
                }
                if {$card eq ".subckt"} {
                    incr depth
                }
            }
            .ends {
                if {[incr depth -1] < 0} {
                    error "deck: $file has an .ends outside any subcircuit"
                }
            }
            .include - .inc - .lib {
                error "deck: $file includes $name, which the device check does not follow"
            }
        }
    }
    if {$depth != 0} {
        error "deck: $file ends inside a subcircuit"
    }
    return $names
}

# Devices of every model file, each file read once per process
proc deck::loaded_devices {paths} {
    variable defined
    set names [dict create]
    foreach path $paths {
        if {![dict exists $defined $path]} {
            dict set defined $path [defined_in $path]
        }
        set names [dict merge $names [dict get $defined $path]]
    }
    return $names
}

# Words of a device line up to its first NAME=VALUE parameter
proc deck::positional {words} {
    set index [lsearch -regexp $words =]
    if {$index < 0} {
        return $words
    }
    return [lrange $words 0 [expr {$index - 1}]]
}

# Devices that a netlist takes from outside itself, as {kind name} pairs in
# the order of use: the subcircuit of every X line and the model of every
# M and D line, and of an R or C line that names one
proc deck::used_devices {netlist} {
    if {![file isfile $netlist]} {
        error "deck: no netlist $netlist"
    }
    set chan [open $netlist r]
    set text [read $chan]
    close $chan
    set tail [file tail $netlist]

    set own [dict create]
    set used {}
    set control 0
    foreach statement [statements $text] {
        regsub {\s[$;].*$} $statement "" statement
        regsub -all {\s*=\s*} $statement "=" statement
        set words [regexp -all -inline {\S+} $statement]
        set card [string tolower [lindex $words 0]]
        if {$control} {
            set control [expr {$card ne ".endc"}]
            continue
        }
        set words [positional $words]
        switch -glob -- $card {
            .control {
                set control 1
            }
            .subckt - .model {
                if {[llength $words] < 2} {
                    error "deck: $tail has a $card without a name"
                }
                dict set own [list [string range $card 1 end] [string tolower [lindex $words 1]]] 1
            }
            .include - .inc - .lib {
                error "deck: $tail includes [lindex $words 1], which the device check does not follow"
            }
            .* - [lvebfghik]* {}
            x* {
                if {[llength $words] < 2} {
                    error "deck: $tail has a device [lindex $words 0] without a subcircuit"
                }
                lappend used [list subckt [lindex $words end]]
            }
            m* {
                if {[llength $words] < 2} {
                    error "deck: $tail has a device [lindex $words 0] without a model"
                }
                lappend used [list model [lindex $words end]]
            }
            d* {
                if {[llength $words] < 4} {
                    error "deck: $tail has a diode [lindex $words 0] without a model"
                }
                lappend used [list model [lindex $words 3]]
            }
            r* - c* {
                foreach word [lrange $words 3 end] {
                    if {[regexp {^[A-Za-z_]} $word]} {
                        lappend used [list model $word]
                    }
                }
            }
            +* {
                error "deck: $tail begins with a continuation line"
            }
            default {
                error "deck: $tail has a device [lindex $words 0], whose kind the device check does not read"
            }
        }
    }
    if {$control} {
        error "deck: $tail has a .control without its .endc"
    }
    return [lmap pair $used {
        if {[dict exists $own [list [lindex $pair 0] [string tolower [lindex $pair 1]]]]} {
            continue
        }
        set pair
    }]
}

# Every device that the netlist takes from outside must be in the model files
proc deck::check_netlist {netlist paths} {
    set loaded [loaded_devices $paths]
    set missing {}
    set seen {}
    foreach pair [used_devices $netlist] {
        lassign $pair kind name
        set key [list $kind [string tolower $name]]
        if {[dict exists $loaded $key] || $key in $seen} {
            continue
        }
        lappend seen $key
        lappend missing $name
    }
    if {[llength $missing] > 0} {
        error "deck: [file tail $netlist] uses [join $missing {, }], which the loaded models do not define"
    }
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

# Deck text from its parts, with every point or only the point at index
proc deck::compose {deck {index ""}} {
    set blocks [dict get $deck blocks]
    if {$index ne ""} {
        if {$index < 0 || $index >= [llength $blocks]} {
            error "deck: no point $index in a deck of [llength $blocks]"
        }
        set blocks [list [lindex $blocks $index]]
    }
    return "[dict get $deck head].control\n[dict get $deck prelude][join $blocks ""][dict get $deck tail].endc\n.end\n"
}
