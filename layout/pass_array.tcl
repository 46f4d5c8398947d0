# ============================================================================
# pass_array.tcl  PMOS pass device of the capless LDO
# ============================================================================

source [file join [file dirname [file normalize [info script]]] lib.tcl]

kensize::begin pass_array

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

set w        $pass_array(finger_w)
set l        $pass_array(finger_l)
set nf       $pass_array(fingers)
set m        $pass_array(rows)
set gap      $pass_array(strap_gap)
set via_w    $pass_array(via_w)
set bar_w    $pass_array(gate_bar_w)
set bus_w    $pass_array(bus_w)
set bus_gap  $pass_array(bus_gap)
set gbus_w   $pass_array(gbus_w)
set gbus_gap $pass_array(gbus_gap)
set ring_w   $pass_array(ring_w)
set ring_gap $pass_array(ring_gap)

# Pitches of the kit generator, from its own rules (sky130A.tcl, mos_draw).
set rules           $sky130::ruleset
set cont            [dict get $rules contact_size]
set diff_surround   [dict get $rules diff_surround]
set gate_to_diff    [dict get $rules gate_to_diffcont]
set poly_surround   [dict get $rules poly_surround]
set diff_tap_space  [dict get $rules diff_spacing]
set diff_gate_space [dict get $rules diff_gate_space]
set sub_surround    [dict get $rules sub_surround]
set gate_to_poly    0.32 ;# the pfet_01v8 generator's own gate_to_polycont

# The fingers of a row are drawn as two blocks, each in its own kit n-tap
# ring; the blocks share the ring's middle side, so no p-diffusion lies more
# than 15 um from an n-tap (LU.3) and the well stays one.
if {$nf % 2 != 0} {
    error "pass_array: fingers ($nf) must be even, half on each side of the middle n-tap"
}
set nh [expr {$nf / 2}]

set col_pitch [expr {$l + 2.0 * $gate_to_diff}]
set row_pitch [expr {$w + 2.0 * $gate_to_poly}]
set core_x    [expr {($nh - 1) * $col_pitch + $l + 2.0 * ($gate_to_diff + $cont / 2.0 + $diff_surround)}]
set core_y    [expr {($m - 1) * $row_pitch + $w + 2.0 * ($gate_to_poly + $cont / 2.0 + $poly_surround)}]

# Centre-to-centre size of one block's n-tap ring; the blocks sit at -+ half
# of its width, so the middle side is x = 0.
set ring_x [expr {$core_x + $cont + 2.0 * ($diff_tap_space + $diff_surround)}]
set ring_y [expr {$core_y + $cont + 2.0 * ($diff_gate_space + $diff_surround)}]
set block_x [list [expr {-$ring_x / 2.0}] [expr {$ring_x / 2.0}]]
set tap_x  $ring_x
set tap_y  [expr {$ring_y / 2.0}]
set well_x [expr {$tap_x + $cont / 2.0 + $sub_surround}]
set well_y [expr {$tap_y + $cont / 2.0 + $sub_surround}]

# Diffusion contact columns, west to east, as {x net}: in each block S, D,
# S ... D, so the west outer column is S and the east one D.
set columns {}
foreach cx $block_x {
    for {set k 0} {$k <= $nh} {incr k} {
        set x [expr {$cx - $core_x / 2.0 + $diff_surround + $cont / 2.0 + $k * $col_pitch}]
        lappend columns [list $x [expr {$k % 2 == 0 ? "S" : "D"}]]
    }
}
set s_cols {}
set d_cols {}
foreach c $columns {
    lassign $c x net
    if {$net eq "S"} {lappend s_cols $x} else {lappend d_cols $x}
}

# Row j (0 .. m-1) and gate-contact row i (0 .. m).
proc row_y {j} {
    global m row_pitch
    return [expr {(-($m - 1) / 2.0 + $j) * $row_pitch}]
}
proc gate_y {i} {
    global m row_pitch
    return [expr {(-$m / 2.0 + $i) * $row_pitch}]
}

# ----------------------------------------------------------------------------
# Finger array
# ----------------------------------------------------------------------------

# Only the west ring side carries mcon and met1 (viagl): the gate bars cross
# the middle and east sides on met1 over the rings' local interconnect.
foreach cx $block_x viagl {100 0} {
    set bbox [kensize::device sky130_fd_pr__pfet_01v8 $cx 0 [dict create \
        w $w l $l nf $nh m $m guard 1 poverlap 1 \
        viagate 100 viasrc 100 viadrn 100 viagl $viagl]]
    puts [format "pass_array: block at x = %.3f, bounding box %.3f %.3f %.3f %.3f um" $cx {*}$bbox]
}

set hv [expr {$via_w / 2.0}]

# Buses: S west, D east, G east of D.  Each clears the other net's straps.
set sbus_x2 [expr {[lindex $d_cols 0] - $hv - $bus_gap}]
set sbus_x1 [expr {$sbus_x2 - $bus_w}]
set dbus_x1 [expr {[lindex $s_cols end] + $hv + $bus_gap}]
set dbus_x2 [expr {$dbus_x1 + $bus_w}]
set gbus_x1 [expr {$dbus_x2 + $gbus_gap}]
set gbus_x2 [expr {$gbus_x1 + $gbus_w}]
set bus_y1  [gate_y 0]
set bus_y2  [gate_y $m]

# ----------------------------------------------------------------------------
# Gate
# ----------------------------------------------------------------------------

set gate_x1 [lindex $columns 0 0]
for {set i 0} {$i <= $m} {incr i} {
    set y [gate_y $i]
    kensize::rect metal1 $gate_x1 [expr {$y - $bar_w / 2.0}] $gbus_x2 [expr {$y + $bar_w / 2.0}]
}
kensize::rect metal1 $gbus_x1 [expr {$bus_y1 - $bar_w / 2.0}] $gbus_x2 [expr {$bus_y2 + $bar_w / 2.0}]

# ----------------------------------------------------------------------------
# Source and drain
# ----------------------------------------------------------------------------

for {set j 0} {$j < $m} {incr j} {
    set yc [row_y $j]
    set s_y1 [expr {$yc + $gap / 2.0}]
    set s_y2 [expr {$yc + $row_pitch / 2.0 - $gap / 2.0}]
    set d_y1 [expr {$yc - $row_pitch / 2.0 + $gap / 2.0}]
    set d_y2 [expr {$yc - $gap / 2.0}]
    kensize::rect metal2 $sbus_x1 $s_y1 [expr {[lindex $s_cols end] + $hv}] $s_y2
    kensize::rect metal2 [expr {[lindex $d_cols 0] - $hv}] $d_y1 $dbus_x2 $d_y2
    foreach x $s_cols {
        kensize::rect via1 [expr {$x - $hv}] $s_y1 [expr {$x + $hv}] [expr {$yc + $w / 2.0}]
    }
    foreach x $d_cols {
        kensize::rect via1 [expr {$x - $hv}] [expr {$yc - $w / 2.0}] [expr {$x + $hv}] $d_y2
    }
}

kensize::rect metal2 $sbus_x1 $bus_y1 $sbus_x2 $bus_y2
kensize::rect metal2 $dbus_x1 $bus_y1 $dbus_x2 $bus_y2

# The n-tap ring's west side, under the S bus, ties the well to S.
kensize::rect via1 [expr {-$tap_x - $hv}] [row_y 0] [expr {-$tap_x + $hv}] [row_y [expr {$m - 1}]]

# Ports inside the guard ring.
kensize::port D metal2 1 $dbus_x1 $bus_y1 $dbus_x2 [expr {$bus_y1 + $bus_w}]
kensize::port G metal1 2 $gbus_x1 $bus_y1 $gbus_x2 [expr {$bus_y1 + $bus_w}]
kensize::port S metal2 3 $sbus_x1 $bus_y1 $sbus_x2 [expr {$bus_y1 + $bus_w}]

# ----------------------------------------------------------------------------
# Substrate guard ring
# ----------------------------------------------------------------------------
# A closed p+ tap ring on VSS, continuous on tap, licon, li, mcon and met1,
# ring_gap clear of the n-well and the buses. Nothing else refers to it.

set in_x1  [expr {min($sbus_x1, -$well_x) - $ring_gap}]
set in_x2  [expr {max($gbus_x2, $well_x) + $ring_gap}]
set in_y1  [expr {min($bus_y1 - $bar_w / 2.0, -$well_y) - $ring_gap}]
set in_y2  [expr {max($bus_y2 + $bar_w / 2.0, $well_y) + $ring_gap}]
set out_x1 [expr {$in_x1 - $ring_w}]
set out_x2 [expr {$in_x2 + $ring_w}]
set out_y1 [expr {$in_y1 - $ring_w}]
set out_y2 [expr {$in_y2 + $ring_w}]
set ci [expr {($ring_w - $cont) / 2.0}]
foreach {x1 y1 x2 y2} [list \
        $out_x1 $out_y1 $out_x2 $in_y1 \
        $out_x1 $in_y2  $out_x2 $out_y2 \
        $out_x1 $out_y1 $in_x1  $out_y2 \
        $in_x2  $out_y1 $out_x2 $out_y2] {
    kensize::rect psd     $x1 $y1 $x2 $y2
    kensize::rect locali  $x1 $y1 $x2 $y2
    kensize::rect metal1  $x1 $y1 $x2 $y2
}
foreach {x1 y1 x2 y2} [list \
        [expr {$out_x1 + $ci}] [expr {$out_y1 + $ci}] [expr {$out_x2 - $ci}] [expr {$in_y1 - $ci}] \
        [expr {$out_x1 + $ci}] [expr {$in_y2 + $ci}]  [expr {$out_x2 - $ci}] [expr {$out_y2 - $ci}] \
        [expr {$out_x1 + $ci}] [expr {$out_y1 + $ci}] [expr {$in_x1 - $ci}]  [expr {$out_y2 - $ci}] \
        [expr {$in_x2 + $ci}]  [expr {$out_y1 + $ci}] [expr {$out_x2 - $ci}] [expr {$out_y2 - $ci}]] {
    kensize::rect psc  $x1 $y1 $x2 $y2
    kensize::rect mcon $x1 $y1 $x2 $y2
}
kensize::port VSS metal1 4 $in_x1 $out_y1 [expr {$in_x1 + $bus_w}] $in_y1

# ----------------------------------------------------------------------------
# End of substrate guard ring
# ----------------------------------------------------------------------------

puts [format "pass_array: W = %.2f um in %d fingers, L = %.2f um; S and D straps %.2f um, buses %.2f um" \
    [expr {$w * $nf * $m}] [expr {$nf * $m}] $l [expr {$row_pitch / 2.0 - $gap}] $bus_w]

kensize::finish pass_array
quit -noprompt
