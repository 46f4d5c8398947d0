# ============================================================================
# params.tcl  Device sizes of the drawn cells
# ============================================================================

# pass device
set pass_array(finger_w)   5.0
set pass_array(finger_l)   0.35
set pass_array(fingers)    58
set pass_array(rows)       8
# pass device wiring (um)
set pass_array(strap_gap)  0.14  ;# met2 gap between a row's S and D straps
set pass_array(via_w)      0.26  ;# via1 columns on the met1 S, D and tie columns
set pass_array(gate_bar_w) 0.23  ;# met1 bar over a row of gate contacts (no wider: S/D columns)
set pass_array(bus_w)      10.0  ;# met2 S and D buses, 1 um per mA at 10 mA
set pass_array(bus_gap)    0.30  ;# bus to the other net's strap ends (wide met2: 0.28)
set pass_array(gbus_w)     1.0   ;# met1 G bus
set pass_array(gbus_gap)   0.30  ;# D bus edge to G bus
set pass_array(ring_w)     0.60  ;# p+ guard ring: tap, li and met1 width
set pass_array(ring_gap)   0.50  ;# n-well and buses to the p+ ring's inner edge

# CC1 MOSCAP
set cc1(finger_w)          10.0
set cc1(finger_l)          5.5
set cc1(fingers)           8
# CC1 substrate tie (um)
set cc1(tie_w)             0.5   ;# p-tap strip: tap, li and met1 width
set cc1(tie_gap)           0.3   ;# n-well edge to the strip (p-tap to n-well: 0.13)

# SCDM, wells joined on X
set scdm(p_finger_w)       20.0  ;# node S side, gate on P
set scdm(n_finger_w)       6.25  ;# VOUT side, gate on N
set scdm(finger_l)         8.0
set scdm(fingers)          8
set scdm(hold_w)           0.42  ;# hold nfet in cut-off
set scdm(hold_l)           4.0
set scdm(reset_w)          0.42  ;# reset nfet
set scdm(reset_l)          4.0
# SCDM wiring (um)
set scdm(well_gap)         0.3   ;# n-well filled; keeps the n-tap rings' nsdm 0.38 apart
set scdm(hold_gap)         0.3   ;# n-well edge to the nfet pair
set scdm(pair_gap)         0.4   ;# between the nfet rings' psdm (0.38)
set scdm(wire_w)           0.3   ;# met1 of X, VSS and RST at the nfets

# SCDM with its gates joined on X
set scdm_joined(p_finger_w) 20.0  ;# node S side, well on P
set scdm_joined(n_finger_w) 6.25  ;# VOUT side, well on N
set scdm_joined(finger_l)  8.0
set scdm_joined(fingers)   8
set scdm_joined(hold_w)    0.42  ;# hold nfet in cut-off
set scdm_joined(hold_l)    4.0
set scdm_joined(reset_w)   0.42  ;# reset nfet
set scdm_joined(reset_l)   4.0
# SCDM with gates joined, wiring (um)
set scdm_joined(well_gap)  1.5   ;# between the P and N wells (1.27)
set scdm_joined(spine_gap) 0.6   ;# well edge to the met1 spine of X
set scdm_joined(spine_w)   0.4
set scdm_joined(hold_gap)  0.3   ;# spine to the nfet pair
set scdm_joined(pair_gap)  0.4   ;# between the nfet rings' psdm (0.38)
set scdm_joined(wire_w)    0.3   ;# met1 of X, VSS and RST at the nfets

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
