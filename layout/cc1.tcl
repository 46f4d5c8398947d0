# ============================================================================
# cc1.tcl  CC1 pfet MOS capacitor
# ============================================================================

set layout_dir [file dirname [file normalize [info script]]]
source [file join $layout_dir lib.tcl]
source [file join $layout_dir devices.tcl]

kensize::begin cc1

set capacitor [kensize::pmoscap cc1_pfet 0 0 $cc1(finger_w) $cc1(finger_l) $cc1(fingers)]

# substrate tie
lassign [dict get $capacitor outline] well_x1 well_y1 - well_y2
set tie_x2 [expr {$well_x1 - $cc1(tie_gap)}]
set tie_x1 [expr {$tie_x2 - $cc1(tie_w)}]
kensize::ptap $tie_x1 $well_y1 $tie_x2 $well_y2

# ports
lassign [dict get $capacitor gate_tab] x y
kensize::port G m1 1 $x $y $x $y
lassign [dict get $capacitor body_tab] x y
kensize::port B m1 2 $x $y $x $y
set y [expr {($well_y1 + $well_y2) / 2.0}]
kensize::port VSS m1 3 $tie_x1 $y $tie_x2 $y

kensize::finish cc1
quit -noprompt
