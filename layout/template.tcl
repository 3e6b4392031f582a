# Magic procedures for the ZIRAD double-height template
#
# Coordinates are in um, in the unflipped cell. Every cell is 5.44 um high
# on the zi_dbl site and a whole number of 0.46 um sites wide.

source [file join [file dirname [info script]] params.tcl]

namespace eval zi {
    variable track_half 0.115
    variable rail_half 0.24
    variable vphib_y 1.53
    variable vpwr_y 2.72
    variable vphi_y 3.91
    variable nwell_y0 1.305
    variable nwell_y1 4.135
    variable nwell_overhang 0.19
    variable width 0
    variable port_index 0
    # diffusion bands of the devices, y0 and y1 in the unflipped cell
    variable bands {
        lower_nfet {0.3 0.965}
        lower_pfet {1.5 2.35}
        upper_pfet {3.09 3.94}
        upper_nfet {4.475 5.14}
    }
}

# Stops with an error when a device's diffusion from y0 to y1 leaves its band
proc zi::in_band {device band y0 y1} {
    variable bands
    if {![dict exists $bands $band]} {
        error "zi: no band $band"
    }
    lassign [dict get $bands $band] low high
    if {$y0 < $low - 1e-6 || $y1 > $high + 1e-6} {
        error "zi: $device from y [format %.3f $y0] to [format %.3f $y1] um leaves the $band band ($low to $high um)"
    }
}

proc zi::set_box {x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
}

proc zi::draw {layer x0 y0 x1 y1} {
    zi::set_box $x0 $y0 $x1 $y1
    paint $layer
}

# square cut of 0.17 um centred on (x, y)
proc zi::cut {layer x y} {
    zi::draw $layer [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc zi::begin {name width} {
    variable port_index 0
    variable implant_bands {}
    set zi::width $width
    catch {drc off}
    # the standard-cell device types are locked in the tech file
    tech unlock *
    cellname rename (UNNAMED) $name
    load $name
}

# ports are numbered in the order they are made, which follows the schematic
proc zi::make_port {name layer x0 y0 x1 y1 class use} {
    variable port_index
    zi::set_box $x0 $y0 $x1 $y1
    label $name c $layer
    select area label
    # a label that is not yet a port makes Magic print a warning here
    if {[catch {port $name index} existing] || $existing eq "" || $existing < 0} {
        incr port_index
        port make $port_index
    } else {
        port make $existing
    }
    port class $class
    port use $use
    select clear
}

# read a generator's parameter file, start its cell and draw the frame
proc zi::open_cell {script} {
    set name [file rootname [file tail $script]]
    set params [zi::read_params [file rootname $script].params]
    if {[dict get $params cell] ne $name} {
        error "zi: [file rootname $script].params describes [dict get $params cell], not $name"
    }
    zi::begin $name [dict get $params width]
    zi::frame
    return $params
}

proc zi::frame {} {
    variable width
    variable track_half
    variable rail_half

    # supply rails
    zi::draw metal1 0 [expr {-$rail_half}] $width $rail_half
    zi::draw metal1 0 [expr {$zi::cell_height - $rail_half}] $width [expr {$zi::cell_height + $rail_half}]
    zi::draw metal1 0 [expr {$zi::vpwr_y - $rail_half}] $width [expr {$zi::vpwr_y + $rail_half}]

    # power-clock tracks
    zi::draw metal1 0 [expr {$zi::vphib_y - $track_half}] $width [expr {$zi::vphib_y + $track_half}]
    zi::draw metal1 0 [expr {$zi::vphi_y - $track_half}] $width [expr {$zi::vphi_y + $track_half}]

    # one n-well for the pfet bands, overhanging the sides so that an end
    # tap still encloses its n-tap
    zi::draw nwell [expr {-$zi::nwell_overhang}] $zi::nwell_y0 [expr {$width + $zi::nwell_overhang}] $zi::nwell_y1
}

proc zi::frame_ports {} {
    variable width
    variable track_half
    variable rail_half
    zi::make_port VPHI metal1 0 [expr {$zi::vphi_y - $track_half}] $width [expr {$zi::vphi_y + $track_half}] input clock
    zi::make_port VPHIB metal1 0 [expr {$zi::vphib_y - $track_half}] $width [expr {$zi::vphib_y + $track_half}] input clock
    zi::make_port VPWR metal1 0 [expr {$zi::vpwr_y - $rail_half}] $width [expr {$zi::vpwr_y + $rail_half}] inout power
    zi::make_port VGND metal1 0 [expr {-$rail_half}] $width $rail_half inout ground
    zi::make_port VGND metal1 0 [expr {$zi::cell_height - $rail_half}] $width [expr {$zi::cell_height + $rail_half}] inout ground
}

# li1 stripe of a signal pin, from the cell's parameter file
proc zi::pin_stripe {params name} {
    set pin [dict get $params pins $name]
    set x [dict get $pin x]
    zi::draw locali [expr {$x - $zi::pin_half}] [dict get $pin y0] [expr {$x + $zi::pin_half}] [dict get $pin y1]
}

proc zi::pin_port {params name} {
    set pin [dict get $params pins $name]
    set x [dict get $pin x]
    zi::make_port $name locali [expr {$x - $zi::pin_half}] [dict get $pin y0] [expr {$x + $zi::pin_half}] [dict get $pin y1] \
        [dict get $pin class] signal
}

# transistor gate: the poly must already be drawn across the diffusion
proc zi::gate {type x0 y0 x1 y1} {
    zi::draw $type $x0 $y0 $x1 $y1
}

# Implant bands run the full cell width, so that neighbours merge and never
# leave a sliver under the 0.38 um implant spacing. Each band is
# {layer y0 y1} in um, on the 0.01 um grid that Magic reads the hints in.
proc zi::implants {bands} {
    variable implant_bands
    foreach band $bands {
        foreach y [lrange $band 1 2] {
            if {![zi::on_grid $y 0.01]} {
                error "zi: implant band edge $y um is off the 0.01 um grid"
            }
        }
    }
    set implant_bands $bands
}

proc zi::finish {name site {class CORE}} {
    variable width
    select top cell
    # FIXED_BBOX is read in lambda (0.01 um), not in internal units
    property FIXED_BBOX [format "0 0 %d %d" [expr {round($width * 100)}] [expr {round($zi::cell_height * 100)}]]
    property LEFclass $class
    property LEFsite $site
    property LEFsymmetry "X Y"
    variable implant_bands
    foreach layer {NSDM PSDM} {
        set rects {}
        foreach band $implant_bands {
            lassign $band band_layer y0 y1
            if {[string toupper $band_layer] eq $layer} {
                lappend rects 0 [expr {round($y0 * 100)}] [expr {round($width * 100)}] [expr {round($y1 * 100)}]
            }
        }
        if {[llength $rects]} {
            property MASKHINTS_$layer $rects
        }
    }
    select clear
}

proc zi::write_views {name folder} {
    file mkdir [file join $folder mag] [file join $folder gds]
    # save by plain name, because a saved path becomes the cell name
    set previous [pwd]
    cd [file join $folder mag]
    save $name
    cd $previous
    gds write [file join $folder gds $name.gds]
}

# Diffusion contacts up one column between y0 and y1 (the diffusion edges),
# 0.34 um apart with 0.06 um of diffusion beyond the outer cuts. Returns the
# span of the cuts, which the li1 over them must cover.
proc zi::cut_column {layer x y0 y1} {
    set centre [expr {$y0 + 0.145}]
    set first [expr {$centre - 0.085}]
    set last $first
    while {$centre + 0.145 <= $y1 + 1e-6} {
        zi::cut $layer $x $centre
        set last [expr {$centre + 0.085}]
        set centre [expr {$centre + 0.34}]
    }
    if {$last == $first} {
        error "zi: no $layer cut fits between y $y0 and $y1 um"
    }
    return [list $first $last]
}

# Diffusion contacts in one column at x, one cut for each centre in ys, with
# an li1 stripe that covers them. The stripe encloses the cuts by 0.08 um
# along the column, or across it when enclose is x.
proc zi::contact_column {layer x ys {enclose y}} {
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    foreach y $ys {
        zi::cut $layer $x $y
    }
    if {$enclose eq "x"} {
        zi::draw locali [expr {$x - 0.165}] [expr {$low - 0.085}] [expr {$x + 0.165}] [expr {$high + 0.085}]
    } else {
        zi::draw locali [expr {$x - 0.085}] [expr {$low - 0.165}] [expr {$x + 0.085}] [expr {$high + 0.165}]
    }
}

# Poly contact centred on (x, y) with its poly and li1 pads. Poly encloses the
# cut by 0.05 um and by 0.08 um in one direction (poly_enclose), li1 by 0.08 um
# in one direction (li_enclose).
proc zi::poly_pad {x y {poly_enclose y} {li_enclose x}} {
    set px [expr {$poly_enclose eq "x" ? 0.165 : 0.135}]
    set py [expr {$poly_enclose eq "x" ? 0.135 : 0.165}]
    zi::draw poly [expr {$x - $px}] [expr {$y - $py}] [expr {$x + $px}] [expr {$y + $py}]
    zi::cut polycont $x $y
    set lx [expr {$li_enclose eq "x" ? 0.165 : 0.085}]
    set ly [expr {$li_enclose eq "x" ? 0.085 : 0.165}]
    zi::draw locali [expr {$x - $lx}] [expr {$y - $ly}] [expr {$x + $lx}] [expr {$y + $ly}]
}

# li1 to met1 contact centred on (x, y) with a met1 pad that encloses it by
# 0.03 um top and bottom and 0.06 um left and right
proc zi::mcon_pad {x y} {
    zi::cut viali $x $y
    zi::draw metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}
