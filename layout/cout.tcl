# ============================================================================
# cout.tcl  Output capacitor unit, nfet_01v8 MOSCAP tile
# ============================================================================

source [file join [file dirname [file normalize [info script]]] lib.tcl]

kensize::begin cout

# ----------------------------------------------------------------------------
# Kit rules
# ----------------------------------------------------------------------------

set metal_space     0.14
set tap_space       0.27
set contact_w       0.17
set via_w           0.26
set via_overlap     0.03

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

set finger_w        $cout(finger_w)
set finger_l        $cout(finger_l)
set fingers         $cout(fingers)
set pitch_x         $cout(pitch_x)
set pitch_y         $cout(pitch_y)
set ring_w          $cout(ring_w)
set gate_bar_w      $cout(gate_bar_w)
set rail_w          $cout(rail_w)
set rails           $cout(rails)

set half_x          [expr {$pitch_x / 2.0}]
set half_y          [expr {$pitch_y / 2.0}]

# ----------------------------------------------------------------------------
# MOSCAP
# ----------------------------------------------------------------------------

# The kit generator always draws about the origin, so the tile is centred
# there too. Gates are contacted at both ends so the poly adds only R/12.
kensize::device sky130_fd_pr__nfet_01v8 0 0 [dict create \
    w $finger_w l $finger_l nf $fingers m 1 guard 0 \
    topc 1 botc 1 viagate 100 viasrc 100 viadrn 100]

select top cell
units microns
set device_box [box values]
units internal
select clear
set diff_half   [expr {[lindex $device_box 2]}]
set sd_pitch    [expr {(2.0 * $diff_half - $fingers * $finger_l) / ($fingers + 1) + $finger_l}]
set sd_w        [expr {$sd_pitch - $finger_l}]
set diff_top    [expr {$finger_w / 2.0}]

# ----------------------------------------------------------------------------
# Tile outline
# ----------------------------------------------------------------------------

set gate_bar_low [expr {$diff_top + $metal_space}]
set gate_bar_top [expr {$gate_bar_low + $gate_bar_w}]
set rail_end     [expr {$diff_half + $via_overlap}]
set need_x [expr {2.0 * ($diff_half + $tap_space + $ring_w)}]
set need_y [expr {2.0 * ($gate_bar_top + $metal_space + $ring_w)}]
if {$pitch_x < $need_x - 1e-6 || $pitch_y < $need_y - 1e-6} {
    error [format "cout: pitch %.3f x %.3f is below the %.3f x %.3f the unit needs" \
        $pitch_x $pitch_y $need_x $need_y]
}

set ring_x [expr {$half_x - $ring_w}]
set ring_y [expr {$half_y - $ring_w}]

# ----------------------------------------------------------------------------
# Body tap ring, on VSS
# ----------------------------------------------------------------------------

# The ring runs on the tile edge, so abutted tiles share one double ring.
# Contacts stay centred in it, which keeps the cuts of neighbours apart.
foreach type {psd locali metal1} {
    kensize::rect $type -$half_x -$half_y $half_x -$ring_y
    kensize::rect $type -$half_x $ring_y $half_x $half_y
    kensize::rect $type -$half_x -$half_y -$ring_x $half_y
    kensize::rect $type $ring_x -$half_y $half_x $half_y
}

set contact_out [expr {$half_x - ($ring_w - $contact_w) / 2.0}]
set contact_in  [expr {$contact_out - $contact_w}]
set contact_top [expr {$half_y - ($ring_w - $contact_w) / 2.0}]
set contact_low [expr {$contact_top - $contact_w}]
foreach type {psc viali} {
    kensize::rect $type -$contact_out -$contact_top $contact_out -$contact_low
    kensize::rect $type -$contact_out $contact_low $contact_out $contact_top
    kensize::rect $type -$contact_out -$contact_top -$contact_in $contact_top
    kensize::rect $type $contact_in -$contact_top $contact_out $contact_top
}

# ----------------------------------------------------------------------------
# Source and drain strips, on VSS
# ----------------------------------------------------------------------------

# The outer strips join the side rings on metal1.
set outer_x [expr {$diff_half - $sd_w / 2.0}]
kensize::rect metal1 -$ring_x -$diff_top -$outer_x $diff_top
kensize::rect metal1 $outer_x -$diff_top $ring_x $diff_top

# Metal2 rails cross every strip through via1.
set rail_pitch [expr {$finger_w / double($rails)}]
for {set rail 0} {$rail < $rails} {incr rail} {
    set rail_mid  [expr {-$diff_top + ($rail + 0.5) * $rail_pitch}]
    set rail_low  [expr {$rail_mid - $rail_w / 2.0}]
    set rail_high [expr {$rail_mid + $rail_w / 2.0}]
    kensize::rect metal2 -$rail_end $rail_low $rail_end $rail_high
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set strip_x [expr {-$outer_x + $strip * $sd_pitch}]
        kensize::rect via1 [expr {$strip_x - $via_w / 2.0}] $rail_low \
            [expr {$strip_x + $via_w / 2.0}] $rail_high
    }
}

# ----------------------------------------------------------------------------
# Gate straps and frame, on TOP
# ----------------------------------------------------------------------------

# Metal1 bars join the gate contacts of every finger.
set bar_x [expr {$ring_x - $metal_space}]
set via_x [expr {$diff_half - $sd_w}]
foreach {bar_low bar_high} [list \
        $gate_bar_low $gate_bar_top \
        [expr {-$gate_bar_top}] [expr {-$gate_bar_low}]] {
    kensize::rect metal1 -$bar_x $bar_low $bar_x $bar_high
    kensize::rect via1 -$via_x [expr {$bar_low + $via_overlap}] \
        $via_x [expr {$bar_high - $via_overlap}]
}

# The metal2 frame covers the tile edge, so abutted tiles join TOP.
set frame_x [expr {$rail_end + $metal_space}]
kensize::rect metal2 -$half_x $gate_bar_low $half_x $half_y
kensize::rect metal2 -$half_x -$half_y $half_x -$gate_bar_low
kensize::rect metal2 -$half_x -$half_y -$frame_x $half_y
kensize::rect metal2 $frame_x -$half_y $half_x $half_y

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set label_low  [expr {$ring_y + $ring_w / 4.0}]
set label_high [expr {$half_y - $ring_w / 4.0}]
kensize::port TOP metal2 1 -$ring_w $label_low $ring_w $label_high
kensize::port VSS metal1 2 -$ring_w -$label_high $ring_w -$label_low

kensize::finish cout
quit -noprompt
