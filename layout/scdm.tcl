# ============================================================================
# scdm.tcl  SCDM stack with its wells joined on X
# ============================================================================

set layout_dir [file dirname [file normalize [info script]]]
source [file join $layout_dir lib.tcl]
source [file join $layout_dir devices.tcl]

kensize::begin scdm

set wire_w $scdm(wire_w)

# capacitors, gates outward
set lower [kensize::pmoscap scdm_pfet_n 0 0 \
    $scdm(n_finger_w) $scdm(finger_l) $scdm(fingers) bottom]
lassign [dict get $lower outline] well_x1 - well_x2 lower_y2
set upper [kensize::pmoscap scdm_pfet_p 0 [expr {$lower_y2 + $scdm(well_gap)}] \
    $scdm(p_finger_w) $scdm(finger_l) $scdm(fingers) top]
set upper_y1 [lindex [dict get $upper outline] 1]

# One n-well on X: the gap is only there to keep the implants of the two
# n-tap rings apart.
kensize::rect nwell $well_x1 [expr {$lower_y2 - 0.05}] $well_x2 [expr {$upper_y1 + 0.05}]

# inner node
lassign [dict get $lower body] body_x1 - body_x2 lower_top
lassign [dict get $upper body] - upper_bottom - -
kensize::rect m1 $body_x1 [expr {$lower_top - 0.05}] $body_x2 [expr {$upper_bottom + 0.05}]
set middle [expr {($lower_y2 + $upper_y1) / 2.0}]

# hold and reset
set pair [kensize::hold_reset scdm [expr {$well_x2 + $scdm(hold_gap)}] $middle \
    $scdm(hold_w) $scdm(hold_l) $scdm(reset_w) $scdm(reset_l) $scdm(pair_gap) $wire_w]
lassign [dict get $pair x] - - riser_x2 -
kensize::rect m1 [expr {$body_x2 - 0.05}] [expr {$middle - $wire_w / 2.0}] \
    $riser_x2 [expr {$middle + $wire_w / 2.0}]

# ports
lassign [dict get $upper gate_tab] x y
kensize::port P m1 1 $x $y $x $y
lassign [dict get $lower gate_tab] x y
kensize::port N m1 2 $x $y $x $y
kensize::port RST m1 3 {*}[dict get $pair rst]
kensize::port VSS m1 4 {*}[dict get $pair vss]

kensize::finish scdm
quit -noprompt
