# ============================================================================
# devices.tcl  Guarded MOS capacitors and resistor chains
# ============================================================================

# ----------------------------------------------------------------------------
# Device cells
# ----------------------------------------------------------------------------

# Extent in um of one layer inside a search rectangle, clipped to it.
proc kensize::extent {type x1 y1 x2 y2} {
    kensize::box_um $x1 $y1 $x2 $y2
    select clear
    select area $type
    lassign [select bbox] left bottom right top
    select clear

    # An empty selection reports a box of one internal unit.
    if {$right - $left <= 1 && $top - $bottom <= 1} {
        error "kensize: no $type inside $x1 $y1 $x2 $y2"
    }
    return [kensize::to_um [list $left $bottom $right $top]]
}

# An instance of the open device cell with its lower left corner at (x, y),
# in the cell to go back to. Returns the position of the device origin.
# Placement goes by the device origin, because getcell aligns the fixed
# boundary of a generated cell, which can lie inside its wells and implants.
proc kensize::place {home name x y} {
    select top cell
    lassign [kensize::to_um [box values]] x1 y1
    select clear
    load $home
    set origin_x [kensize::grid [expr {$x - $x1}]]
    set origin_y [kensize::grid [expr {$y - $y1}]]
    set scale [cif scale out]
    getcell $name child 0 0 parent [expr {round($origin_x / $scale)}] \
        [expr {round($origin_y / $scale)}]
    return [list $origin_x $origin_y]
}

proc kensize::shift {rect dx dy} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] \
                 [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# ----------------------------------------------------------------------------
# PMOS capacitor
# ----------------------------------------------------------------------------

# A pfet_01v8 array in its own n-well and n-tap ring, with its lower left
# corner at (x, y). Gate contacts sit on the top row only and one metal1 bar
# joins them. The source and drain strips are run down into the metal1 of
# the bottom ring, so source, drain and well form the other plate. Returns
# the gate bar, the body bar and the outline as rectangles in um, and a
# point on plain metal1 of each plate for its label.
proc kensize::pmoscap {name x y width length fingers} {
    set far 1000.0
    set parameters [dict create w $width l $length nf $fingers m 1 \
        guard 1 topc 1 botc 0 viagb 100]

    # measure
    set home [kensize::device_cell $name sky130_fd_pr__pfet_01v8 $parameters]
    set outline [kensize::to_um [box values]]
    lassign [kensize::extent pdiff -$far -$far $far $far] dx1 dy1 dx2 dy2
    set middle [expr {($dy1 + $dy2) / 2.0}]
    lassign [kensize::extent pfet -$far [expr {$middle - 0.01}] \
        $far [expr {$middle + 0.01}]] px1 - px2 -
    set first [expr {($dx1 + $px1) / 2.0}]
    set last  [expr {($px2 + $dx2) / 2.0}]
    set pitch [expr {($last - $first) / $fingers}]
    lassign [kensize::extent m1 [expr {$first - 0.01}] $dy1 \
        [expr {$first + 0.01}] $dy2] - sy1 - sy2
    lassign [kensize::extent m1 [expr {$first - 0.5}] [expr {$middle - 0.01}] \
        [expr {$first + 0.5}] [expr {$middle + 0.01}]] sx1 - sx2 -
    set strip [expr {($sx2 - $sx1) / 2.0}]
    set gate_x [expr {$px1 + $length / 2.0}]
    lassign [kensize::extent m1 [expr {$gate_x - 0.01}] $dy2 \
        [expr {$gate_x + 0.01}] $far] - gy1 - gy2
    set body [kensize::extent m1 -$far -$far $far [expr {$dy1 - 0.1}]]
    lassign [kensize::place $home $name $x $y] cx cy

    # gate bar
    set gate [kensize::shift [list $px1 $gy1 $px2 [expr {$gy2 + 0.2}]] $cx $cy]
    kensize::rect m1 {*}$gate

    # source and drain to ring
    set body_top [expr {$cy + [lindex $body 3]}]
    set strip_bottom [expr {$cy + $sy1}]
    for {set index 0} {$index <= $fingers} {incr index} {
        set center [expr {$cx + $first + $index * $pitch}]
        kensize::rect m1 [expr {$center - $strip}] [expr {$body_top - 0.05}] \
            [expr {$center + $strip}] [expr {$strip_bottom + 0.05}]
    }

    # label points on plain metal1
    set gate_x [expr {($px1 + $px2) / 2.0 + $cx}]
    set gate_y [expr {$gy2 + 0.1 + $cy}]
    set body_x [expr {$cx + $first + $fingers / 2 * $pitch}]
    set body_y [expr {($body_top + $strip_bottom) / 2.0}]

    return [dict create gate $gate body [kensize::shift $body $cx $cy] \
        outline [kensize::shift $outline $cx $cy] \
        gate_tab [list $gate_x $gate_y] body_tab [list $body_x $body_y]]
}

# ----------------------------------------------------------------------------
# Resistor chain
# ----------------------------------------------------------------------------

# A res_xhigh_po_0p35 row of straight segments in one p-tap ring, with its
# lower left corner at (x, y), joined in series by metal1 straps at
# alternate ends. The chain starts at the top of the leftmost segment and
# its far end is strapped to the ring. Returns the head pad, the ring bar
# and the outline as rectangles in um, and a point on the tail strap for a
# label.
proc kensize::res_chain {name x y length segments} {
    set far 1000.0
    set kind sky130_fd_pr__res_xhigh_po_0p35
    set width [dict get [sky130::${kind}_defaults] w]
    set tail_side [expr {$segments % 2 ? "bottom" : "top"}]
    set parameters [dict create l $length nx $segments guard 1 snake 0]
    if {$tail_side eq "bottom"} {
        dict set parameters viagb 100
    } else {
        dict set parameters viagt 100
    }

    # measure
    set home [kensize::device_cell $name $kind $parameters]
    set outline [kensize::to_um [box values]]
    lassign [kensize::extent xpres -$far -$far $far $far] bx1 by1 bx2 by2
    lassign [kensize::extent psc -$far -$far $far $far] - ry1 - ry2
    lassign [kensize::extent m1 -$far [expr {$ry1 + 0.2}] $far [expr {$ry2 - 0.2}]] \
        ax1 ay1 ax2 ay2
    if {$tail_side eq "bottom"} {
        set ring [kensize::extent m1 -$far -$far $far [expr {$ay1 - 0.05}]]
    } else {
        set ring [kensize::extent m1 -$far [expr {$ay2 + 0.05}] $far $far]
    }
    lassign [kensize::place $home $name $x $y] cx cy

    set pitch 0.0
    if {$segments > 1} {
        set pitch [expr {($bx2 - $bx1 - $width) / ($segments - 1)}]
    }
    set half [expr {($ax2 - $ax1 - ($segments - 1) * $pitch) / 2.0}]
    set first [expr {$bx1 + $width / 2.0}]

    set top    [expr {$cy + $ay2}]
    set bottom [expr {$cy + $ay1}]

    # series straps
    for {set index 0} {$index < $segments - 1} {incr index} {
        set left  [expr {$cx + $first + $index * $pitch - $half}]
        set right [expr {$cx + $first + ($index + 1) * $pitch + $half}]
        if {$index % 2} {
            kensize::rect m1 $left [expr {$top - 0.4}] $right $top
        } else {
            kensize::rect m1 $left $bottom $right [expr {$bottom + 0.4}]
        }
    }

    # tail to ring
    set center [expr {$cx + $first + ($segments - 1) * $pitch}]
    set ring [kensize::shift $ring $cx $cy]
    if {$tail_side eq "bottom"} {
        kensize::rect m1 [expr {$center - $half}] [expr {[lindex $ring 3] - 0.05}] \
            [expr {$center + $half}] [expr {$bottom + 0.1}]
    } else {
        kensize::rect m1 [expr {$center - $half}] [expr {$top - 0.1}] \
            [expr {$center + $half}] [expr {[lindex $ring 1] + 0.05}]
    }

    set head_x [expr {$cx + $first}]
    set head [list [expr {$head_x - $half}] [expr {$top - 0.4}] \
        [expr {$head_x + $half}] $top]
    if {$tail_side eq "bottom"} {
        set tail_y [expr {([lindex $ring 3] + $bottom) / 2.0}]
    } else {
        set tail_y [expr {([lindex $ring 1] + $top) / 2.0}]
    }
    return [dict create head $head ring $ring \
        outline [kensize::shift $outline $cx $cy] \
        tail_tab [list $center $tail_y]]
}
