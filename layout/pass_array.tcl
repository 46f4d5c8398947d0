# ============================================================================
# pass_array.tcl  PMOS pass device of the capless LDO
# ============================================================================

source [file join [file dirname [file normalize [info script]]] lib.tcl]

kensize::begin pass_array

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

set finger_w     $pass_array(finger_w)
set finger_l     $pass_array(finger_l)
set fingers      $pass_array(fingers)
set rows         $pass_array(rows)
set strap_gap    $pass_array(strap_gap)
set via_w        $pass_array(via_w)
set gate_bar_w   $pass_array(gate_bar_w)
set bus_w        $pass_array(bus_w)
set bus_gap      $pass_array(bus_gap)
set gate_bus_w   $pass_array(gate_bus_w)
set gate_bus_gap $pass_array(gate_bus_gap)
set ring_w       $pass_array(ring_w)
set ring_gap     $pass_array(ring_gap)

# Pitches of the kit generator, from its own rules (sky130A.tcl, mos_draw).
set rules           $sky130::ruleset
set contact         [dict get $rules contact_size]
set diff_surround   [dict get $rules diff_surround]
set gate_to_diff    [dict get $rules gate_to_diffcont]
set poly_surround   [dict get $rules poly_surround]
set diff_tap_space  [dict get $rules diff_spacing]
set diff_gate_space [dict get $rules diff_gate_space]
set sub_surround    [dict get $rules sub_surround]
set gate_to_poly    0.32 ;# the pfet_01v8 generator's own gate_to_polycont

# The fingers of a row are drawn as two blocks, each in its own kit n-tap
# ring. The blocks share the ring's middle side, so no p-diffusion lies more
# than 15 um from an n-tap (LU.3) and the well stays one.
if {$fingers % 2 != 0} {
    error "pass_array: fingers ($fingers) must be even, half on each side of the middle n-tap"
}
set half_fingers [expr {$fingers / 2}]

set column_pitch [expr {$finger_l + 2.0 * $gate_to_diff}]
set row_pitch    [expr {$finger_w + 2.0 * $gate_to_poly}]
set core_x [expr {($half_fingers - 1) * $column_pitch + $finger_l + 2.0 * ($gate_to_diff + $contact / 2.0 + $diff_surround)}]
set core_y [expr {($rows - 1) * $row_pitch + $finger_w + 2.0 * ($gate_to_poly + $contact / 2.0 + $poly_surround)}]

# Centre-to-centre size of one block's n-tap ring. The blocks sit at minus
# and plus half of its width, so the middle side is x = 0.
set ring_x  [expr {$core_x + $contact + 2.0 * ($diff_tap_space + $diff_surround)}]
set ring_y  [expr {$core_y + $contact + 2.0 * ($diff_gate_space + $diff_surround)}]
set block_x [list [expr {-$ring_x / 2.0}] [expr {$ring_x / 2.0}]]
set tap_x   $ring_x
set tap_y   [expr {$ring_y / 2.0}]
set well_x  [expr {$tap_x + $contact / 2.0 + $sub_surround}]
set well_y  [expr {$tap_y + $contact / 2.0 + $sub_surround}]

# Diffusion contact columns, west to east, alternate S and D from an S
# column at the west end of each block.
set source_columns {}
set drain_columns  {}
foreach centre_x $block_x {
    for {set k 0} {$k <= $half_fingers} {incr k} {
        set x [expr {$centre_x - $core_x / 2.0 + $diff_surround + $contact / 2.0 + $k * $column_pitch}]
        if {$k % 2 == 0} {lappend source_columns $x} else {lappend drain_columns $x}
    }
}
set first_column [expr {min([lindex $source_columns 0], [lindex $drain_columns 0])}]
set last_source  [lindex [lsort -real $source_columns] end]
set first_drain  [lindex [lsort -real $drain_columns] 0]

# Row j (0 .. rows - 1) and gate-contact row i (0 .. rows).
proc row_y {j} {
    global rows row_pitch
    return [expr {(-($rows - 1) / 2.0 + $j) * $row_pitch}]
}
proc gate_y {i} {
    global rows row_pitch
    return [expr {(-$rows / 2.0 + $i) * $row_pitch}]
}

# ----------------------------------------------------------------------------
# Finger array
# ----------------------------------------------------------------------------

# Only the west ring side carries mcon and met1 (viagl). The gate bars cross
# the middle and east sides on met1 over the rings' local interconnect.
foreach centre_x $block_x viagl {100 0} {
    set bbox [kensize::device sky130_fd_pr__pfet_01v8 $centre_x 0 [dict create \
        w $finger_w l $finger_l nf $half_fingers m $rows guard 1 poverlap 1 \
        viagate 100 viasrc 100 viadrn 100 viagl $viagl]]
    puts [format "pass_array: block at x = %.3f, bounding box %.3f %.3f %.3f %.3f um" $centre_x {*}$bbox]
}

set half_via [expr {$via_w / 2.0}]

# Buses: S west, D east, G east of D. Each clears the other net's straps.
set source_bus_x2 [expr {$first_drain - $half_via - $bus_gap}]
set source_bus_x1 [expr {$source_bus_x2 - $bus_w}]
set drain_bus_x1  [expr {$last_source + $half_via + $bus_gap}]
set drain_bus_x2  [expr {$drain_bus_x1 + $bus_w}]
set gate_bus_x1   [expr {$drain_bus_x2 + $gate_bus_gap}]
set gate_bus_x2   [expr {$gate_bus_x1 + $gate_bus_w}]
set bus_y1        [gate_y 0]
set bus_y2        [gate_y $rows]

# ----------------------------------------------------------------------------
# Gate
# ----------------------------------------------------------------------------

for {set i 0} {$i <= $rows} {incr i} {
    set y [gate_y $i]
    kensize::rect metal1 $first_column [expr {$y - $gate_bar_w / 2.0}] $gate_bus_x2 [expr {$y + $gate_bar_w / 2.0}]
}
kensize::rect metal1 $gate_bus_x1 [expr {$bus_y1 - $gate_bar_w / 2.0}] $gate_bus_x2 [expr {$bus_y2 + $gate_bar_w / 2.0}]

# ----------------------------------------------------------------------------
# Source and drain
# ----------------------------------------------------------------------------

for {set j 0} {$j < $rows} {incr j} {
    set row_centre [row_y $j]
    set source_y1  [expr {$row_centre + $strap_gap / 2.0}]
    set source_y2  [expr {$row_centre + $row_pitch / 2.0 - $strap_gap / 2.0}]
    set drain_y1   [expr {$row_centre - $row_pitch / 2.0 + $strap_gap / 2.0}]
    set drain_y2   [expr {$row_centre - $strap_gap / 2.0}]
    kensize::rect metal2 $source_bus_x1 $source_y1 [expr {$last_source + $half_via}] $source_y2
    kensize::rect metal2 [expr {$first_drain - $half_via}] $drain_y1 $drain_bus_x2 $drain_y2
    foreach x $source_columns {
        kensize::rect via1 [expr {$x - $half_via}] $source_y1 [expr {$x + $half_via}] [expr {$row_centre + $finger_w / 2.0}]
    }
    foreach x $drain_columns {
        kensize::rect via1 [expr {$x - $half_via}] [expr {$row_centre - $finger_w / 2.0}] [expr {$x + $half_via}] $drain_y2
    }
}

kensize::rect metal2 $source_bus_x1 $bus_y1 $source_bus_x2 $bus_y2
kensize::rect metal2 $drain_bus_x1  $bus_y1 $drain_bus_x2  $bus_y2

# The n-tap ring's west side, under the S bus, ties the well to S. Its met1
# is exactly as wide as the via column, so it is widened by 0.03 um on each
# side to give the via1 ends their met1 overlap (via.5a).
set tie_y1 [row_y 0]
set tie_y2 [row_y [expr {$rows - 1}]]
kensize::rect metal1 [expr {-$tap_x - $half_via - 0.03}] $tie_y1 [expr {-$tap_x + $half_via + 0.03}] $tie_y2
kensize::rect via1   [expr {-$tap_x - $half_via}]        $tie_y1 [expr {-$tap_x + $half_via}]        $tie_y2

# Ports inside the guard ring
kensize::port D metal2 1 $drain_bus_x1  $bus_y1 $drain_bus_x2  [expr {$bus_y1 + $bus_w}]
kensize::port G metal1 2 $gate_bus_x1   $bus_y1 $gate_bus_x2   [expr {$bus_y1 + $bus_w}]
kensize::port S metal2 3 $source_bus_x1 $bus_y1 $source_bus_x2 [expr {$bus_y1 + $bus_w}]

# ----------------------------------------------------------------------------
# Substrate guard ring
# ----------------------------------------------------------------------------
# A closed p+ tap ring on VSS, continuous on tap, licon, li, mcon and met1,
# ring_gap clear of the n-well and the buses. Nothing else refers to it.

set inner_x1 [expr {min($source_bus_x1, -$well_x) - $ring_gap}]
set inner_x2 [expr {max($gate_bus_x2, $well_x) + $ring_gap}]
set inner_y1 [expr {min($bus_y1 - $gate_bar_w / 2.0, -$well_y) - $ring_gap}]
set inner_y2 [expr {max($bus_y2 + $gate_bar_w / 2.0, $well_y) + $ring_gap}]
set outer_x1 [expr {$inner_x1 - $ring_w}]
set outer_x2 [expr {$inner_x2 + $ring_w}]
set outer_y1 [expr {$inner_y1 - $ring_w}]
set outer_y2 [expr {$inner_y2 + $ring_w}]
set inset    [expr {($ring_w - $contact) / 2.0}]
foreach {x1 y1 x2 y2} [list \
        $outer_x1 $outer_y1 $outer_x2 $inner_y1 \
        $outer_x1 $inner_y2 $outer_x2 $outer_y2 \
        $outer_x1 $outer_y1 $inner_x1 $outer_y2 \
        $inner_x2 $outer_y1 $outer_x2 $outer_y2] {
    kensize::rect psd    $x1 $y1 $x2 $y2
    kensize::rect locali $x1 $y1 $x2 $y2
    kensize::rect metal1 $x1 $y1 $x2 $y2
}
foreach {x1 y1 x2 y2} [list \
        [expr {$outer_x1 + $inset}] [expr {$outer_y1 + $inset}] [expr {$outer_x2 - $inset}] [expr {$inner_y1 - $inset}] \
        [expr {$outer_x1 + $inset}] [expr {$inner_y2 + $inset}] [expr {$outer_x2 - $inset}] [expr {$outer_y2 - $inset}] \
        [expr {$outer_x1 + $inset}] [expr {$outer_y1 + $inset}] [expr {$inner_x1 - $inset}] [expr {$outer_y2 - $inset}] \
        [expr {$inner_x2 + $inset}] [expr {$outer_y1 + $inset}] [expr {$outer_x2 - $inset}] [expr {$outer_y2 - $inset}]] {
    kensize::rect psc  $x1 $y1 $x2 $y2
    kensize::rect mcon $x1 $y1 $x2 $y2
}
kensize::port VSS metal1 4 $inner_x1 $outer_y1 [expr {$inner_x1 + $bus_w}] $inner_y1

# ----------------------------------------------------------------------------
# End of substrate guard ring
# ----------------------------------------------------------------------------

puts [format "pass_array: W = %.2f um in %d fingers, L = %.2f um; S and D straps %.2f um, buses %.2f um" \
    [expr {$finger_w * $fingers * $rows}] [expr {$fingers * $rows}] $finger_l [expr {$row_pitch / 2.0 - $strap_gap}] $bus_w]

kensize::finish pass_array
quit -noprompt
