# ============================================================================
# devices.tcl  Guarded MOS capacitors, nfets and substrate taps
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

    # The new instance stays selected, and "cellname list self" would then
    # name it instead of the edit cell.
    select clear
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
# corner at (x, y). Gate contacts sit on one row only, the top or the bottom
# as gate_side says, and one metal1 bar joins them. The source and drain
# strips are run into the metal1 of the ring side facing the other way, so
# source, drain and well form the other plate. Returns the gate bar, the
# body bar and the outline as rectangles in um, and a point on plain metal1
# of each plate for its label.
proc kensize::pmoscap {name x y width length fingers {gate_side top}} {
    set far 1000.0
    set parameters [dict create w $width l $length nf $fingers m 1 guard 1]
    switch -- $gate_side {
        top     {set parameters [dict merge $parameters {topc 1 botc 0 viagb 100}]}
        bottom  {set parameters [dict merge $parameters {topc 0 botc 1 viagt 100}]}
        default {error "kensize: gate side $gate_side is neither top nor bottom"}
    }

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
    if {$gate_side eq "top"} {
        lassign [kensize::extent m1 [expr {$gate_x - 0.01}] $dy2 \
            [expr {$gate_x + 0.01}] $far] - gy1 - gy2
        set gate [list $px1 $gy1 $px2 [expr {$gy2 + 0.2}]]
        set body [kensize::extent m1 -$far -$far $far [expr {$dy1 - 0.1}]]
    } else {
        lassign [kensize::extent m1 [expr {$gate_x - 0.01}] -$far \
            [expr {$gate_x + 0.01}] $dy1] - gy1 - gy2
        set gate [list $px1 [expr {$gy1 - 0.2}] $px2 $gy2]
        set body [kensize::extent m1 -$far [expr {$dy2 + 0.1}] $far $far]
    }
    lassign [kensize::place $home $name $x $y] cx cy
    set gate [kensize::shift $gate $cx $cy]
    set body [kensize::shift $body $cx $cy]

    # gate bar
    kensize::rect m1 {*}$gate

    # source and drain to ring
    if {$gate_side eq "top"} {
        set strip_y1 [expr {[lindex $body 3] - 0.05}]
        set strip_y2 [expr {$cy + $sy1 + 0.05}]
    } else {
        set strip_y1 [expr {$cy + $sy2 - 0.05}]
        set strip_y2 [expr {[lindex $body 1] + 0.05}]
    }
    for {set index 0} {$index <= $fingers} {incr index} {
        set center [expr {$cx + $first + $index * $pitch}]
        kensize::rect m1 [expr {$center - $strip}] $strip_y1 \
            [expr {$center + $strip}] $strip_y2
    }

    # label points on plain metal1
    lassign $gate gx1 gy1 gx2 gy2
    set gate_x [expr {($gx1 + $gx2) / 2.0}]
    set gate_y [expr {$gate_side eq "top" ? $gy2 - 0.1 : $gy1 + 0.1}]
    set body_x [expr {$cx + $first + $fingers / 2 * $pitch}]
    set body_y [expr {($strip_y1 + $strip_y2) / 2.0}]

    return [dict create gate $gate body $body \
        outline [kensize::shift $outline $cx $cy] \
        gate_tab [list $gate_x $gate_y] body_tab [list $body_x $body_y]]
}

# ----------------------------------------------------------------------------
# NMOS device
# ----------------------------------------------------------------------------

# A single-finger nfet_01v8 in its own p-tap ring, with its left edge at x,
# lying above y (y is its bottom) or below it (y is its top), and its gate
# contacts on the top row. The ring carries metal1 on the source side only,
# so wires can leave the other sides on metal1 over its local interconnect.
# Returns the metal1 of drain, gate, source and ring side, and the outline,
# as rectangles in um.
proc kensize::nfet {name x y width length {source_side right} {from_y above}} {
    set far 1000.0
    set parameters [dict create w $width l $length nf 1 m 1 guard 1 \
        topc 1 botc 0 viagl 0 viagr 0 viagt 0 viagb 0]
    switch -- $source_side {
        left    {dict set parameters viagl 100}
        right   {dict set parameters viagr 100}
        default {error "kensize: source side $source_side is neither left nor right"}
    }
    if {$from_y ni {above below}} {
        error "kensize: $from_y is neither above nor below"
    }

    # measure
    set home [kensize::device_cell $name sky130_fd_pr__nfet_01v8 $parameters]
    set outline [kensize::to_um [box values]]
    lassign [kensize::extent ndiff -$far -$far $far $far] dx1 dy1 dx2 dy2
    set middle [expr {($dy1 + $dy2) / 2.0}]
    set left  [kensize::extent m1 $dx1 [expr {$middle - 0.01}] \
        [expr {($dx1 + $dx2) / 2.0}] [expr {$middle + 0.01}]]
    set right [kensize::extent m1 [expr {($dx1 + $dx2) / 2.0}] \
        [expr {$middle - 0.01}] $dx2 [expr {$middle + 0.01}]]
    set left  [kensize::extent m1 [lindex $left 0] [expr {$dy1 - 0.1}] \
        [lindex $left 2] [expr {$dy2 + 0.1}]]
    set right [kensize::extent m1 [lindex $right 0] [expr {$dy1 - 0.1}] \
        [lindex $right 2] [expr {$dy2 + 0.1}]]
    set gate  [kensize::extent m1 $dx1 [expr {$dy2 + 0.01}] $dx2 $far]
    if {$source_side eq "left"} {
        set guard [kensize::extent m1 -$far -$far [expr {$dx1 - 0.05}] $far]
        set source $left
        set drain $right
    } else {
        set guard [kensize::extent m1 [expr {$dx2 + 0.05}] -$far $far $far]
        set source $right
        set drain $left
    }
    if {$from_y eq "below"} {
        set y [expr {$y - ([lindex $outline 3] - [lindex $outline 1])}]
    }
    lassign [kensize::place $home $name $x $y] cx cy

    set result [dict create outline [kensize::shift $outline $cx $cy]]
    foreach key {drain gate source guard} {
        dict set result $key [kensize::shift [set $key] $cx $cy]
    }
    return $result
}

# The hold device below y and the reset device above it, gap apart, both
# with their drain on the left. Sources, ring sides and the hold gate are
# joined on metal1 as VSS. Returns the metal1 riser that joins the drains,
# the VSS bar on the right and the RST stub above the reset gate.
proc kensize::hold_reset {prefix x y hold_w hold_l reset_w reset_l gap wire_w} {
    set hold  [kensize::nfet ${prefix}_hold $x [expr {$y - $gap / 2.0}] \
        $hold_w $hold_l right below]
    set reset [kensize::nfet ${prefix}_reset $x [expr {$y + $gap / 2.0}] \
        $reset_w $reset_l right above]

    # drains
    lassign [dict get $hold drain] hx1 hy1 - -
    lassign [dict get $reset drain] rx1 - - ry2
    set drain_x [expr {min($hx1, $rx1)}]
    set riser [list [expr {$drain_x - $wire_w}] $hy1 [expr {$drain_x + 0.05}] $ry2]
    kensize::rect m1 {*}$riser

    # sources, rings and hold gate
    set bar_x1 [expr {max([lindex [dict get $hold guard] 0], [lindex [dict get $reset guard] 0])}]
    set bar_x2 [expr {max([lindex [dict get $hold guard] 2], [lindex [dict get $reset guard] 2])}]
    foreach device [list $hold $reset] {
        lassign [dict get $device source] x1 y1 - y2
        kensize::rect m1 $x1 $y1 $bar_x2 $y2
        lassign [dict get $device guard] x1 y1 - y2
        kensize::rect m1 $x1 $y1 $bar_x2 $y2
    }
    lassign [dict get $hold gate] - y1 x2 y2
    kensize::rect m1 [expr {$x2 - 0.1}] $y1 $bar_x2 $y2
    set vss [list $bar_x1 [lindex [dict get $hold guard] 1] \
        $bar_x2 [lindex [dict get $reset guard] 3]]
    kensize::rect m1 {*}$vss

    # reset gate
    lassign [dict get $reset gate] x1 y1 x2 -
    set center [expr {($x1 + $x2) / 2.0}]
    set rst [list [expr {$center - $wire_w / 2.0}] $y1 \
        [expr {$center + $wire_w / 2.0}] [lindex [dict get $reset outline] 3]]
    kensize::rect m1 {*}$rst

    return [dict create x $riser vss $vss rst $rst]
}

# ----------------------------------------------------------------------------
# Substrate tie
# ----------------------------------------------------------------------------

# A p-tap strip with local interconnect and metal1 over its whole area and
# one column or row of contacts down its middle.
proc kensize::ptap {x1 y1 x2 y2} {
    set contact [dict get $sky130::ruleset contact_size]
    foreach type {psd locali metal1} {
        kensize::rect $type $x1 $y1 $x2 $y2
    }
    if {$x2 - $x1 < $y2 - $y1} {
        set inset [expr {($x2 - $x1 - $contact) / 2.0}]
    } else {
        set inset [expr {($y2 - $y1 - $contact) / 2.0}]
    }
    foreach type {psc mcon} {
        kensize::rect $type [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
            [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}
