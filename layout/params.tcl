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
set cc1(finger_l)          5.5
set cc1(fingers)           8

# SCDM stack
set scdm(finger_w)         10.0
set scdm(finger_l)         8.0
set scdm(fingers)          8

# SCDM gate resistor, res_xhigh_po_0p35 segments in series
set scdm(res_l)            20.9
set scdm(res_segments)     13
set scdm(res_ohms)         2.0e6

# output capacitor unit
set cout(finger_w)         10.0
set cout(finger_l)         8.0
set cout(fingers)          16
