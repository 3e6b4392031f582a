#!/usr/bin/env tclsh
# Liberty of two characteriser versions held to bounds: tclsh char/compare.tcl OLD.lib NEW.lib ?...?

source [file join [file dirname [file normalize [info script]]] specify.tcl]

namespace eval compare {
    variable kinds {delay slew constraint energy scalar}

    # relative bound, and floor in ns (energy and the scalars have none)
    variable bounds {
        delay {0.01 0.001}
        slew {0.01 0.001}
        constraint {0.01 0.002}
        energy {0.02 0}
        scalar {0.01 0}
    }
    variable tables {
        cell_rise delay cell_fall delay
        rise_transition slew fall_transition slew
        rise_constraint constraint fall_constraint constraint
        rise_power energy fall_power energy
    }
    variable scalars {capacitance max_capacitance area cell_leakage_power}
}

proc compare::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# Body of the library group of one file
proc compare::read_library {file} {
    if {![file isfile $file]} {
        error "compare: no file $file"
    }
    set chan [open $file r]
    set text [read $chan]
    close $chan
    if {[catch {specify::parse $text} items]} {
        regsub {^specify: } $items "" items
        error "compare: cannot read $file: $items"
    }
    if {[llength $items] != 1 || [lindex $items 0 0] ne "group" || [lindex $items 0 1] ne "library"} {
        error "compare: $file does not hold exactly one library group"
    }
    set library [lindex $items 0]
    set unit [specify::attribute [lindex $library 3] time_unit]
    if {$unit ne "1ns"} {
        error "compare: time_unit of $file is '$unit', not 1ns"
    }
    return $library
}

# Key that matches an item with its counterpart in the other file
proc compare::key {item} {
    lassign $item type name arguments body
    switch -- $type {
        attribute {
            return [list attribute $name]
        }
        complex {
            if {$name eq "voltage_map"} {
                return [list complex $name [lindex $arguments 0]]
            }
            return [list complex $name]
        }
    }
    switch -- $name {
        timing {
            set parts {related_pin timing_type timing_sense}
        }
        internal_power {
            set parts {related_pin when}
        }
        leakage_power {
            set parts {when}
        }
        default {
            variable tables
            if {$name eq "library" || [dict exists $tables $name]} {
                return [list group $name]
            }
            return [list group $name $arguments]
        }
    }
    set key [list group $name]
    foreach part $parts {
        lappend key [specify::attribute $body $part]
    }
    return $key
}

proc compare::label {key} {
    set name [lindex $key 1]
    set rest [lrange $key 2 end]
    switch -- $name {
        timing {
            set words [list timing {*}$rest]
        }
        internal_power {
            lassign $rest related when
            set words [list internal_power $related]
            if {$when ne ""} {
                lappend words when $when
            }
        }
        leakage_power {
            set words [list leakage_power when {*}$rest]
        }
        default {
            set words [list $name {*}[join $rest]]
        }
    }
    return [join [lsearch -all -inline -not -exact $words ""]]
}

# Items of one group, by key, in file order
proc compare::keyed {items where file problemsVar} {
    upvar $problemsVar problems
    set result [dict create]
    foreach item $items {
        set key [key $item]
        if {[dict exists $result $key]} {
            lappend problems "[join $where { / }]: [label $key] appears twice in $file"
            continue
        }
        dict set result $key $item
    }
    return $result
}

proc compare::same {old new} {
    if {$old eq $new} {
        return 1
    }
    set old_parts [split $old ,]
    set new_parts [split $new ,]
    if {[llength $old_parts] != [llength $new_parts]} {
        return 0
    }
    foreach a $old_parts b $new_parts {
        set a [string trim $a]
        set b [string trim $b]
        if {!([is_number $a] && [is_number $b] && $a == $b) && $a ne $b} {
            return 0
        }
    }
    return 1
}

# Both item lists walked side by side. Figures land in the entries list as
# {kind where old new}, and structure differences in the problems list.
proc compare::walk {context old_items new_items where entriesVar problemsVar} {
    upvar $entriesVar entries $problemsVar problems
    variable scalars
    variable tables
    set old_file [dict get $context old_file]
    set new_file [dict get $context new_file]
    set here [join $where { / }]
    set at [expr {$here eq "" ? "" : "$here: "}]

    set old [keyed $old_items $where $old_file problems]
    set new [keyed $new_items $where $new_file problems]
    set keys [dict keys $old]
    foreach key [dict keys $new] {
        if {$key ni $keys} {
            lappend keys $key
        }
    }

    foreach key $keys {
        foreach {side other} {old new new old} {
            if {![dict exists [set $side] $key]} {
                lappend problems "$at[label $key] only in [set ${other}_file]"
            }
        }
        if {!([dict exists $old $key] && [dict exists $new $key])} {
            continue
        }
        set old_item [dict get $old $key]
        set new_item [dict get $new $key]
        lassign $old_item type name

        switch -- $type {
            attribute {
                set a [lindex $old_item 2]
                set b [lindex $new_item 2]
                if {$name in $scalars || ($name eq "value" && [dict get $context group] eq "leakage_power")} {
                    foreach value [list $a $b] file [list $old_file $new_file] {
                        if {![is_number $value]} {
                            error "compare: $at$name '$value' in $file is not a number"
                        }
                    }
                    lappend entries [list scalar "$here / $name" $a $b]
                } elseif {![same $a $b]} {
                    lappend problems "$at$name '$a' in $old_file, '$b' in $new_file"
                }
            }
            complex {
                set a [lindex $old_item 2]
                set b [lindex $new_item 2]
                set equal [expr {[llength $a] == [llength $b]}]
                foreach part_a $a part_b $b {
                    if {![same $part_a $part_b]} {
                        set equal 0
                    }
                }
                if {!$equal} {
                    lappend problems "$at$name ([join $a {, }]) in $old_file, ([join $b {, }]) in $new_file"
                }
            }
            group {
                set inner [dict replace $context group $name]
                set inside [concat $where [list [label $key]]]
                if {$name eq "library"} {
                    set a [lindex $old_item 2 0]
                    set b [lindex $new_item 2 0]
                    if {$a ne $b} {
                        lappend problems "library $a in $old_file, $b in $new_file"
                    }
                    set inside [list $a]
                }
                if {$name eq "timing"} {
                    dict set inner timing_type [specify::attribute [lindex $old_item 3] timing_type]
                }
                if {[dict exists $tables $name]} {
                    table $inner $old_item $new_item $inside entries problems
                } elseif {[specify::complex [lindex $old_item 3] values] ne ""} {
                    error "compare: ${at}table $name is not handled"
                } else {
                    walk $inner [lindex $old_item 3] [lindex $new_item 3] $inside entries problems
                }
            }
        }
    }
}

# Index points and rows of one table, read against its library's templates
proc compare::grid {library table where file} {
    set template [lindex $table 2 0]
    set found ""
    foreach kind {lu_table_template power_lut_template} {
        foreach group [specify::groups [lindex $library 3] $kind] {
            if {[lindex $group 2 0] eq $template} {
                set found $group
            }
        }
    }
    if {$found eq ""} {
        error "compare: $where: no template $template in $file"
    }
    if {[catch {
        set indices {}
        foreach name {index_1 index_2} {
            set own [specify::complex [lindex $table 3] $name]
            if {$own eq ""} {
                set own [specify::complex [lindex $found 3] $name]
            }
            lappend indices [expr {$own eq "" ? {} : [specify::numbers [lindex $own 0]]}]
        }
        set rows {}
        foreach line [specify::complex [lindex $table 3] values] {
            lappend rows [specify::numbers $line]
        }
    } message]} {
        regsub {^specify: } $message "" message
        error "compare: $where in $file: $message"
    }
    foreach value [concat {*}$indices {*}$rows] {
        if {![is_number $value]} {
            error "compare: $where in $file: '$value' is not a number"
        }
    }

    lassign $indices index_1 index_2
    if {[llength $index_1] == 0} {
        error "compare: $where in $file: template $template has no index_1"
    }
    if {[llength $index_2] == 0} {
        set shape [expr {[llength $rows] == 1 && [llength [lindex $rows 0]] == [llength $index_1]}]
    } else {
        set shape [expr {[llength $rows] == [llength $index_1]}]
        foreach row $rows {
            if {[llength $row] != [llength $index_2]} {
                set shape 0
            }
        }
    }
    return [list $template $index_1 $index_2 $rows $shape]
}

proc compare::table {context old_table new_table where entriesVar problemsVar} {
    upvar $entriesVar entries $problemsVar problems
    variable tables
    set here [join $where { / }]
    set name [lindex $old_table 1]

    set kind [dict get $tables $name]
    if {$kind eq "constraint"} {
        set type [expr {[dict exists $context timing_type] ? [dict get $context timing_type] : ""}]
        if {![string match setup_* $type] && ![string match hold_* $type]} {
            error "compare: $here: constraint table under timing_type '$type' is not handled"
        }
    }

    set old_file [dict get $context old_file]
    set new_file [dict get $context new_file]
    lassign [grid [dict get $context old_library] $old_table $here $old_file] \
        old_template old_index_1 old_index_2 old_rows old_shape
    lassign [grid [dict get $context new_library] $new_table $here $new_file] \
        new_template new_index_1 new_index_2 new_rows new_shape
    if {$old_template ne $new_template} {
        lappend problems "$here: template $old_template in $old_file, $new_template in $new_file"
        return
    }
    foreach index {index_1 index_2} {
        set a [set old_$index]
        set b [set new_$index]
        if {[llength $a] != [llength $b] || ![same [join $a ,] [join $b ,]]} {
            lappend problems "$here: $index ([join $a {, }]) in $old_file, ([join $b {, }]) in $new_file"
            return
        }
    }
    foreach shape [list $old_shape $new_shape] file [list $old_file $new_file] {
        if {!$shape} {
            lappend problems "$here: the values in $file do not have the shape of the index"
            return
        }
    }

    # anything else in the table body
    set rest {}
    foreach table [list $old_table $new_table] {
        set items {}
        foreach item [lindex $table 3] {
            if {!([lindex $item 0] eq "complex" && [lindex $item 1] in {index_1 index_2 values})} {
                lappend items $item
            }
        }
        lappend rest $items
    }
    walk $context {*}$rest $where entries problems

    set row 0
    foreach old_row $old_rows new_row $new_rows {
        set column 0
        foreach a $old_row b $new_row {
            if {[llength $old_index_2] == 0} {
                set at "point [expr {$column + 1}] ([lindex $old_index_1 $column])"
            } else {
                set at "row [expr {$row + 1}] column [expr {$column + 1}]\
                    ([lindex $old_index_1 $row], [lindex $old_index_2 $column])"
            }
            lappend entries [list $kind "$here $at" $a $b]
            incr column
        }
        incr row
    }
}

# Entries and structure problems of one pair of files
proc compare::pair {old_file new_file} {
    set old_library [read_library $old_file]
    set new_library [read_library $new_file]
    set context [dict create old_file $old_file new_file $new_file \
        old_library $old_library new_library $new_library group ""]
    set entries {}
    set problems {}
    walk $context [list $old_library] [list $new_library] {} entries problems
    return [list $entries $problems]
}

# Difference of one entry, in ns or as a fraction, and whether it is past its bound
proc compare::judge {kind a b} {
    variable bounds
    lassign [dict get $bounds $kind] relative floor
    set difference [expr {abs(double($a) - double($b))}]
    set base [expr {max(abs(double($a)), abs(double($b)))}]
    set bound [expr {max($relative * $base, $floor)}]
    if {$floor > 0} {
        set shown [expr {$difference * 1000.0}]
        set limit [expr {$bound * 1000.0}]
    } else {
        set shown [expr {$base > 0 ? 100.0 * $difference / $base : 0.0}]
        set limit [expr {100.0 * $relative}]
    }
    return [list [expr {$difference > $bound}] $shown $limit]
}

proc compare::unit {kind} {
    variable bounds
    return [expr {[lindex [dict get $bounds $kind] 1] > 0 ? "ps" : "%"}]
}

# Report of every pair, and 1 if anything failed
proc compare::run {files} {
    variable kinds
    if {[llength $files] == 0 || [llength $files] % 2 != 0} {
        return [list 1 "usage: tclsh char/compare.tcl OLD.lib NEW.lib ?OLD.lib NEW.lib ...?\ncompare: FAIL"]
    }

    set lines {}
    set failed 0
    if {[catch {
        set entries {}
        set problems {}
        foreach {old new} $files {
            lassign [pair $old $new] pair_entries pair_problems
            lappend entries {*}$pair_entries
            lappend problems {*}$pair_problems
        }
    } message]} {
        return [list 1 "$message\ncompare: FAIL"]
    }

    foreach kind $kinds {
        set count($kind) 0
        set largest($kind) -1
    }
    set past {}
    set empty {}
    foreach entry $entries {
        lassign $entry kind where a b
        lassign [judge $kind $a $b] over shown limit
        incr count($kind)
        if {$shown > $largest($kind)} {
            set largest($kind) $shown
            set place($kind) $where
        }
        if {$over} {
            lappend past [format "past bound: %s %.3f %s over %.3f %s, %s against %s, at %s" \
                $kind $shown [unit $kind] $limit [unit $kind] $a $b $where]
        }
    }

    foreach kind $kinds {
        if {$count($kind) == 0} {
            lappend lines [format "%-10s %6d entries" $kind 0]
            lappend empty "compare: no $kind entries to compare"
            continue
        }
        lappend lines [format "%-10s %6d entries, largest %.3f %s at %s" \
            $kind $count($kind) $largest($kind) [unit $kind] $place($kind)]
    }
    lappend lines {*}$past
    foreach problem $problems {
        lappend lines "structure: $problem"
    }
    lappend lines {*}$empty
    if {[llength $past] > 0 || [llength $problems] > 0 || [llength $empty] > 0} {
        set failed 1
    }
    lappend lines [expr {$failed ? "compare: FAIL" : "compare: PASS"}]
    return [list $failed [join $lines \n]]
}

proc compare::main {arguments} {
    lassign [run $arguments] failed text
    puts $text
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {compare::main $argv} failed]} {
        puts stderr $failed
        puts "compare: FAIL"
        exit 1
    }
    exit $failed
}
