# ============================================================================
# params.tcl  Device sizes of the drawn cells
# ============================================================================

# pass device
set pass_array(finger_w)     5.0
set pass_array(finger_l)     0.35
set pass_array(fingers)      72
set pass_array(rows)         12
# pass device wiring (um)
set pass_array(strap_gap)    0.14  ;# met2 gap between a row's S and D straps
set pass_array(via_w)        0.26  ;# via1 columns on the met1 S, D and tie columns
set pass_array(gate_bar_w)   0.23  ;# met1 bar over a row of gate contacts (no wider: S/D columns)
set pass_array(bus_w)        20.0  ;# met2 S and D buses, 2 um per mA at 10 mA
set pass_array(bus_gap)      0.30  ;# bus to the other net's strap ends (wide met2: 0.28)
set pass_array(gate_bus_w)   1.0   ;# met1 G bus
set pass_array(gate_bus_gap) 0.30  ;# D bus edge to G bus
set pass_array(ring_w)       0.60  ;# p+ guard ring: tap, li and met1 width
set pass_array(ring_gap)     0.50  ;# n-well and buses to the p+ ring's inner edge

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

# SCDM wiring (um)
set scdm(well_gap)         1.5   ;# between the two MOSCAP wells
set scdm(spine_gap)        0.6   ;# well edge to the met1 spine of the inner node
set scdm(spine_w)          0.4
set scdm(res_gap)          1.5   ;# spine to the resistor's p-tap ring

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
