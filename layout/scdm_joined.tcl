# ============================================================================
# scdm_joined.tcl  SCDM stack with its gates joined on X
# ============================================================================

set layout_dir [file dirname [file normalize [info script]]]
source [file join $layout_dir lib.tcl]
source [file join $layout_dir devices.tcl]

kensize::begin scdm_joined

set wire_w $scdm_joined(wire_w)

# capacitors
set lower [kensize::pmoscap scdm_joined_pfet_n 0 0 \
    $scdm_joined(n_finger_w) $scdm_joined(finger_l) $scdm_joined(fingers)]
lassign [dict get $lower outline] - - well_x2 lower_y2
set upper [kensize::pmoscap scdm_joined_pfet_p 0 [expr {$lower_y2 + $scdm_joined(well_gap)}] \
    $scdm_joined(p_finger_w) $scdm_joined(finger_l) $scdm_joined(fingers)]
set upper_y1 [lindex [dict get $upper outline] 1]

# inner node spine
set spine_x1 [expr {$well_x2 + $scdm_joined(spine_gap)}]
set spine_x2 [expr {$spine_x1 + $scdm_joined(spine_w)}]
set spine_y1 [lindex [dict get $lower gate] 1]
set spine_y2 [lindex [dict get $upper gate] 3]
foreach capacitor [list $lower $upper] {
    lassign [dict get $capacitor gate] - y1 x2 y2
    kensize::rect m1 $x2 $y1 $spine_x2 $y2
}
kensize::rect m1 $spine_x1 $spine_y1 $spine_x2 $spine_y2

# hold and reset
set middle [expr {($lower_y2 + $upper_y1) / 2.0}]
set pair [kensize::hold_reset scdm_joined [expr {$spine_x2 + $scdm_joined(hold_gap)}] $middle \
    $scdm_joined(hold_w) $scdm_joined(hold_l) $scdm_joined(reset_w) $scdm_joined(reset_l) \
    $scdm_joined(pair_gap) $wire_w]
lassign [dict get $pair x] - - riser_x2 -
kensize::rect m1 $spine_x1 [expr {$middle - $wire_w / 2.0}] \
    $riser_x2 [expr {$middle + $wire_w / 2.0}]

# ports
lassign [dict get $upper body_tab] x y
kensize::port P m1 1 $x $y $x $y
lassign [dict get $lower body_tab] x y
kensize::port N m1 2 $x $y $x $y
kensize::port RST m1 3 {*}[dict get $pair rst]
kensize::port VSS m1 4 {*}[dict get $pair vss]

kensize::finish scdm_joined
quit -noprompt
