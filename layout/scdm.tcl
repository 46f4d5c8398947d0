# ============================================================================
# scdm.tcl  Serial-compensated depletion-mode MOS capacitor
# ============================================================================

set layout_dir [file dirname [file normalize [info script]]]
source [file join $layout_dir lib.tcl]
source [file join $layout_dir devices.tcl]

kensize::begin scdm

set well_gap  $scdm(well_gap)
set spine_gap $scdm(spine_gap)
set spine_w   $scdm(spine_w)
set res_gap   $scdm(res_gap)

# capacitors
set lower [kensize::pmoscap scdm_pfet 0 0 \
    $scdm(finger_w) $scdm(finger_l) $scdm(fingers)]
lassign [dict get $lower outline] - - well_x2 well_y2
set upper [kensize::pmoscap scdm_pfet 0 [expr {$well_y2 + $well_gap}] \
    $scdm(finger_w) $scdm(finger_l) $scdm(fingers)]

# gate resistor
set spine_x1 [expr {$well_x2 + $spine_gap}]
set spine_x2 [expr {$spine_x1 + $spine_w}]
set resistor [kensize::res_chain scdm_res [expr {$spine_x2 + $res_gap}] 0 \
    $scdm(res_l) $scdm(res_segments)]

# inner node
set spine_y1 [lindex [dict get $lower gate] 1]
set spine_y2 $spine_y1
foreach capacitor [list $lower $upper] {
    lassign [dict get $capacitor gate] - y1 x2 y2
    kensize::rect m1 $x2 $y1 $spine_x2 $y2
    set spine_y2 [expr {max($spine_y2, $y2)}]
}
lassign [dict get $resistor head] x1 y1 - y2
kensize::rect m1 $spine_x1 $y1 [expr {$x1 + 0.1}] $y2
set spine_y1 [expr {min($spine_y1, $y1)}]
set spine_y2 [expr {max($spine_y2, $y2)}]
kensize::rect m1 $spine_x1 $spine_y1 $spine_x2 $spine_y2

# ports
lassign [dict get $upper body_tab] x y
kensize::port P m1 1 $x $y $x $y
lassign [dict get $lower body_tab] x y
kensize::port N m1 2 $x $y $x $y
lassign [dict get $resistor tail_tab] x y
kensize::port VSS m1 3 $x $y $x $y

kensize::finish scdm
quit -noprompt
