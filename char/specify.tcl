# Verilog specify blocks read from our Liberty files

namespace eval specify {}

# Liberty text as a tree. Each item is {attribute NAME VALUE},
# {complex NAME ARGS} or {group NAME ARGS ITEMS}.
proc specify::parse {text} {
    set tokens [tokenize $text]
    set position 0
    set items [parse_items $tokens position]
    if {$position < [llength $tokens]} {
        error "specify: unexpected '[lindex $tokens $position 1]' in Liberty"
    }
    return $items
}

proc specify::tokenize {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    set tokens {}
    set position 0
    set length [string length $text]
    while {$position < $length} {
        set rest [string range $text $position end]
        if {[regexp {^\s+} $rest space]} {
            incr position [string length $space]
        } elseif {[regexp {^"([^"]*)"} $rest whole inner]} {
            lappend tokens [list string $inner]
            incr position [string length $whole]
        } elseif {[regexp {^[(){}:;,]} $rest mark]} {
            lappend tokens [list mark $mark]
            incr position
        } elseif {[regexp {^[^\s(){}:;,"]+} $rest word]} {
            lappend tokens [list word $word]
            incr position [string length $word]
        } else {
            error "specify: cannot read Liberty at '[string range $rest 0 20]'"
        }
    }
    return $tokens
}

proc specify::is {token mark} {
    return [expr {[lindex $token 0] eq "mark" && [lindex $token 1] eq $mark}]
}

proc specify::expect {tokens positionVar mark} {
    upvar $positionVar position
    set token [lindex $tokens $position]
    if {![is $token $mark]} {
        error "specify: expected '$mark' in Liberty, found '[lindex $token 1]'"
    }
    incr position
}

proc specify::parse_items {tokens positionVar} {
    upvar $positionVar position
    set items {}
    while {$position < [llength $tokens]} {
        set token [lindex $tokens $position]
        if {[is $token "\}"]} {
            break
        }
        if {[lindex $token 0] ne "word"} {
            error "specify: expected a name in Liberty, found '[lindex $token 1]'"
        }
        set name [lindex $token 1]
        incr position
        set next [lindex $tokens $position]
        if {[is $next :]} {
            incr position
            set value [lindex $tokens $position 1]
            incr position
            expect $tokens position ";"
            lappend items [list attribute $name $value]
        } elseif {[is $next (]} {
            incr position
            set arguments {}
            while {![is [lindex $tokens $position] )]} {
                if {$position >= [llength $tokens]} {
                    error "specify: unclosed arguments of $name in Liberty"
                }
                set token [lindex $tokens $position]
                if {![is $token ,]} {
                    lappend arguments [lindex $token 1]
                }
                incr position
            }
            incr position
            if {[is [lindex $tokens $position] "\{"]} {
                incr position
                set body [parse_items $tokens position]
                expect $tokens position "\}"
                lappend items [list group $name $arguments $body]
            } else {
                if {[is [lindex $tokens $position] ";"]} {
                    incr position
                }
                lappend items [list complex $name $arguments]
            }
        } else {
            error "specify: cannot read Liberty after $name"
        }
    }
    return $items
}

proc specify::groups {items name} {
    set result {}
    foreach item $items {
        if {[lindex $item 0] eq "group" && [lindex $item 1] eq $name} {
            lappend result $item
        }
    }
    return $result
}

proc specify::attribute {items name} {
    foreach item $items {
        if {[lindex $item 0] eq "attribute" && [lindex $item 1] eq $name} {
            return [lindex $item 2]
        }
    }
    return ""
}

proc specify::complex {items name} {
    foreach item $items {
        if {[lindex $item 0] eq "complex" && [lindex $item 1] eq $name} {
            return [lindex $item 2]
        }
    }
    return ""
}

proc specify::numbers {text} {
    set result {}
    foreach part [split $text ,] {
        set part [string trim $part]
        if {![string is double -strict $part]} {
            error "specify: '$part' in a Liberty table is not a number"
        }
        lappend result $part
    }
    return $result
}

proc specify::position {values wanted} {
    set at 0
    foreach value $values {
        if {abs($value - $wanted) <= 1e-6 * max(abs($value), abs($wanted))} {
            return $at
        }
        incr at
    }
    return -1
}

# Value of a table group at one index point. A table with one index takes
# no second point.
proc specify::entry {library table first {second ""}} {
    set template [lindex $table 2 0]
    set index_1 {}
    set index_2 {}
    foreach kind {lu_table_template power_lut_template} {
        foreach group [groups $library $kind] {
            if {[lindex $group 2 0] eq $template} {
                set index_1 [numbers [lindex [complex [lindex $group 3] index_1] 0]]
                set index_2 [numbers [lindex [complex [lindex $group 3] index_2] 0]]
            }
        }
    }
    # a table's own indices override its template's
    foreach name {index_1 index_2} {
        set own [complex [lindex $table 3] $name]
        if {$own ne ""} {
            set $name [numbers [lindex $own 0]]
        }
    }
    set values [complex [lindex $table 3] values]
    if {$second eq ""} {
        if {[llength $index_2] > 0} {
            error "specify: template $template has two indices, but one point was given"
        }
        set row [position $index_1 $first]
        if {$row < 0} {
            error "specify: template $template has no index point $first"
        }
        set line [numbers [lindex $values 0]]
        if {$row >= [llength $line]} {
            error "specify: table of template $template is short"
        }
        return [lindex $line $row]
    }

    set row [position $index_1 $first]
    set column [position $index_2 $second]
    if {$row < 0 || $column < 0} {
        error "specify: template $template has no index point $first, $second"
    }
    if {$row >= [llength $values]} {
        error "specify: table of template $template is short of rows"
    }
    set line [numbers [lindex $values $row]]
    if {$column >= [llength $line]} {
        error "specify: table of template $template is short of columns"
    }
    return [lindex $line $column]
}

# Items of the library group and of one cell group of a Liberty file
proc specify::cell {file cell} {
    if {![file isfile $file]} {
        error "specify: no Liberty $file"
    }
    set chan [open $file r]
    set items [parse [read $chan]]
    close $chan
    set library [lindex [groups $items library] 0]
    if {$library eq ""} {
        error "specify: no library group in $file"
    }
    set body [lindex $library 3]
    foreach group [groups $body cell] {
        if {[lindex $group 2 0] eq $cell} {
            return [list $body [lindex $group 3]]
        }
    }
    error "specify: no cell $cell in $file"
}

# Delays and limits of one cell at the nominal point of one Liberty file, as
# a dict {kind from to edge} -> value in ns
proc specify::figures {file cell slew load constraint_slew} {
    lassign [cell $file $cell] body found

    set figures [dict create]
    foreach pin [groups $found pin] {
        set name [lindex $pin 2 0]
        foreach timing [groups [lindex $pin 3] timing] {
            set items [lindex $timing 3]
            set related [attribute $items related_pin]
            set type [attribute $items timing_type]
            switch $type {
                rising_edge - combinational {
                    foreach {group edge} {cell_rise rise cell_fall fall} {
                        set table [table $items $group $type $name $cell]
                        dict set figures [list path $related $name $edge] \
                            [entry $body $table $slew $load]
                    }
                }
                setup_falling - hold_falling {
                    set kind [lindex [split $type _] 0]
                    foreach {group edge} {rise_constraint rise fall_constraint fall} {
                        set table [table $items $group $type $name $cell]
                        dict set figures [list $kind $related $name $edge] \
                            [entry $body $table $constraint_slew $constraint_slew]
                    }
                }
                default {
                    error "specify: timing type $type of $cell is not handled"
                }
            }
        }
    }
    return $figures
}

proc specify::table {items group type pin cell} {
    set table [lindex [groups $items $group] 0]
    if {$table eq ""} {
        error "specify: no $group in the $type timing of $pin of $cell"
    }
    return $table
}

proc specify::triple {values typical} {
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    return [format "%.4g:%.4g:%.4g" $low $typical $high]
}

# Verilog of one cell: the body with a specify block before endmodule. files
# maps corner to Liberty file, and typical names the corner for typ values.
proc specify::verilog {body_file cell files typical slew load constraint_slew generator} {
    set per_corner [dict create]
    dict for {corner file} $files {
        dict set per_corner $corner [figures $file $cell $slew $load $constraint_slew]
    }
    set keys [dict keys [dict get $per_corner $typical]]
    dict for {corner figures} $per_corner {
        if {[lsort [dict keys $figures]] ne [lsort $keys]} {
            error "specify: the arcs of $cell differ between corners"
        }
    }

    set value [dict create]
    foreach key $keys {
        set values {}
        dict for {corner figures} $per_corner {
            lappend values [dict get $figures $key]
        }
        dict set value $key [triple $values [dict get $per_corner $typical $key]]
    }

    set lines {}
    foreach key $keys {
        lassign $key kind from to edge
        if {$kind eq "path" && $edge eq "rise"} {
            lappend lines "    ($from => $to) = ([dict get $value $key], [dict get $value [list path $from $to fall]]);"
        }
    }
    foreach key $keys {
        lassign $key kind related pin edge
        if {$kind eq "setup"} {
            set sense [expr {$edge eq "rise" ? "posedge" : "negedge"}]
            lappend lines "    \$setuphold(negedge $related, $sense $pin,\
                [dict get $value $key], [dict get $value [list hold $related $pin $edge]]);"
        }
    }

    set chan [open $body_file r]
    set body [read $chan]
    close $chan
    set at [string last endmodule $body]
    if {$at < 0} {
        error "specify: no endmodule in $body_file"
    }
    set text "// Generated by $generator from the Liberty of [join [dict keys $files] {, }]; do not edit.\n"
    append text [string range $body 0 [expr {$at - 1}]]
    append text "\n  specify\n[join $lines \n]\n  endspecify\n"
    append text [string range $body $at end]
    return $text
}
