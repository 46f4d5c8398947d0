# ============================================================================
# lib.tcl  Drawing procedures shared by the cell generators
# ============================================================================

namespace eval kensize {
    variable layout_dir [file dirname [file normalize [info script]]]
}

# ----------------------------------------------------------------------------
# Start and finish
# ----------------------------------------------------------------------------

# Sizes come from KENSIZE_PARAMS when it is set, so the sizer can hand a
# rendered parameter file to the same generators.
proc kensize::begin {cell} {
    variable layout_dir
    if {[info exists ::env(KENSIZE_PARAMS)] && $::env(KENSIZE_PARAMS) ne ""} {
        set params $::env(KENSIZE_PARAMS)
    } else {
        set params [file join $layout_dir params.tcl]
    }
    if {![file readable $params]} {
        error "kensize: parameter file $params is missing"
    }
    uplevel #0 [list source $params]
    load $cell
    tech unlock *
    snap internal
    box values 0 0 0 0
}

proc kensize::finish {cell} {
    if {![info exists ::env(KENSIZE_GDS)]} {
        error "kensize: KENSIZE_GDS is not set"
    }
    select top cell
    gds write $::env(KENSIZE_GDS)
    puts "kensize: wrote $cell to $::env(KENSIZE_GDS)"
}

# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------

# Magic's internal grid in this kit is 5 nm.
proc kensize::grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc kensize::box_um {x1 y1 x2 y2} {
    set x1 [kensize::grid $x1]
    set y1 [kensize::grid $y1]
    set x2 [kensize::grid $x2]
    set y2 [kensize::grid $y2]
    box values ${x1}um ${y1}um ${x2}um ${y2}um
}

proc kensize::rect {type x1 y1 x2 y2} {
    kensize::box_um $x1 $y1 $x2 $y2
    paint $type
}

# A port label covers the given rectangle of metal in the top cell.
proc kensize::port {name type index x1 y1 x2 y2} {
    kensize::box_um $x1 $y1 $x2 $y2
    label $name c $type
    # Magic looks its commands up by the name called: call "port" from the
    # global namespace, where it is not this procedure.
    uplevel #0 [list port make $index]
}

# ----------------------------------------------------------------------------
# Kit devices
# ----------------------------------------------------------------------------

# Magic reports boxes in internal units.
proc kensize::to_um {values} {
    set scale [cif scale out]
    set result {}
    foreach value $values {
        lappend result [kensize::grid [expr {$value * $scale}]]
    }
    return $result
}

# The kit generators draw at the origin of the edit cell, so each device
# gets its own cell. The first call draws it and later calls reuse it. The
# device cell is left open for measuring, and the cell to go back to is
# returned.
proc kensize::device_cell {name kind parameters} {
    set home [cellname list self]
    set drawn [expr {[lsearch -exact [cellname list allcells] $name] >= 0}]
    load $name
    if {!$drawn} {
        tech unlock *
        box values 0 0 0 0
        sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] $parameters]
    }
    select top cell
    return $home
}

# Draw a kit device centred at (x, y), flat in the edit cell, and return its
# bounding box in um.
proc kensize::device {kind x y parameters} {
    variable devices
    if {![info exists devices]} {set devices 0}
    set home [kensize::device_cell "kensize_device_[incr devices]" $kind $parameters]
    set scratch [cellname list self]
    load $home
    set x [kensize::grid $x]
    set y [kensize::grid $y]
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $scratch child 0 0 parent ${x}um ${y}um
    set placed [kensize::to_um [box values]]
    flatten -doinplace
    select clear
    kensize::box_um $x $y $x $y
    return $placed
}
