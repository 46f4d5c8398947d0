# ============================================================================
# cc1.tcl  CC1 pfet MOS capacitor
# ============================================================================

set layout_dir [file dirname [file normalize [info script]]]
source [file join $layout_dir lib.tcl]
source [file join $layout_dir devices.tcl]

kensize::begin cc1

set capacitor [kensize::pmoscap cc1_pfet 0 0 $cc1(finger_w) $cc1(finger_l) $cc1(fingers)]

# ports
lassign [dict get $capacitor gate_tab] x y
kensize::port G m1 1 $x $y $x $y
lassign [dict get $capacitor body_tab] x y
kensize::port B m1 2 $x $y $x $y

kensize::finish cc1
quit -noprompt
