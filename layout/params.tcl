# ============================================================================
# params.tcl  Device sizes of the drawn cells
# ============================================================================

# pass device
set pass_array(finger_w)   5.0
set pass_array(finger_l)   0.35
set pass_array(fingers)    58
set pass_array(rows)       8

# CC1 MOSCAP
set cc1(finger_w)          10.0
set cc1(finger_l)          5.0
set cc1(fingers)           8

# SCDM stack
set scdm(finger_w)         10.0
set scdm(finger_l)         8.0
set scdm(fingers)          8
set scdm(res_l)            35.0
set scdm(res_segments)     10

# output capacitor unit
set cout(finger_w)         24.0
set cout(finger_l)         6.0
set cout(fingers)          9
set cout(pitch_x)          58.5
set cout(pitch_y)          26.4
set cout(ring_w)           0.5
set cout(gate_bar_w)       0.4
set cout(rail_w)           1.0
set cout(rails)            3
