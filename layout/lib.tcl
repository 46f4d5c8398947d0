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
# Inside this namespace a bare 'port' would call this procedure, and Magic
# refuses the name '::port', so its command is named in full.
proc kensize::port {name type index x1 y1 x2 y2} {
    kensize::box_um $x1 $y1 $x2 $y2
    label $name c $type
    ::magic::port make $index
}

# Draw a kit device centred at (x, y) and return its bounding box in um.
proc kensize::device {kind x y parameters} {
    set defaults [sky130::${kind}_defaults]
    set merged [dict merge $defaults $parameters]
    kensize::box_um $x $y $x $y
    sky130::${kind}_draw $merged
    kensize::box_um $x $y $x $y
}
