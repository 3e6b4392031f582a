# Cell parameter files and the template rules they must keep

namespace eval zi {
    variable site_width 0.46
    variable cell_height 5.44
    variable pin_half 0.085
    variable grid_tolerance 1e-6
}

proc zi::on_grid {value step} {
    variable grid_tolerance
    set ratio [expr {$value / $step}]
    return [expr {abs($ratio - round($ratio)) * $step < $grid_tolerance}]
}

proc zi::read_params {path} {
    if {![file readable $path]} {
        error "zi: parameter file $path is missing or unreadable"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # drop comment lines, then read the rest as one dict
    set body {}
    foreach line [split $text \n] {
        if {[regexp {^\s*#} $line]} continue
        append body $line \n
    }
    if {[catch {dict size $body}]} {
        error "zi: parameter file $path is not a list of key and value pairs"
    }
    zi::check_params $body $path
    return $body
}

proc zi::check_params {params source} {
    variable site_width
    variable cell_height
    variable pin_half

    foreach key {cell width pins} {
        if {![dict exists $params $key]} {
            error "zi: $source has no '$key'"
        }
    }
    set width [dict get $params width]
    if {![string is double -strict $width] || $width <= 0} {
        error "zi: $source width '$width' is not a positive number"
    }
    if {![zi::on_grid $width $site_width]} {
        error "zi: $source width $width um is not a multiple of $site_width um"
    }

    if {[catch {dict size [dict get $params pins]}]} {
        error "zi: $source pins are not a list of name and description pairs"
    }
    dict for {name pin} [dict get $params pins] {
        foreach key {x y0 y1 class} {
            if {[catch {dict get $pin $key} value]} {
                error "zi: $source pin $name has no '$key'"
            }
            if {$key ne "class" && ![string is double -strict $value]} {
                error "zi: $source pin $name $key '$value' is not a number"
            }
        }
        set x [dict get $pin x]
        if {![zi::on_grid [expr {$x - $site_width / 2.0}] $site_width]} {
            error "zi: $source pin $name at x = $x um is off the site grid (0.23 + 0.46 k)"
        }
        if {$x - $pin_half < 0 || $x + $pin_half > $width} {
            error "zi: $source pin $name at x = $x um lies outside the cell"
        }
        set y0 [dict get $pin y0]
        set y1 [dict get $pin y1]
        if {$y0 >= $y1 || $y0 < 0 || $y1 > $cell_height} {
            error "zi: $source pin $name spans y $y0 to $y1 um, outside the cell or empty"
        }
        if {[dict get $pin class] ni {input output inout}} {
            error "zi: $source pin $name class '[dict get $pin class]' is not input, output or inout"
        }
    }
    return 1
}
