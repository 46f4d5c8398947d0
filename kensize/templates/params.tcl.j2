# {{ generated }}
# ============================================================================
# params.tcl  Device sizes and wiring of the drawn cells
# ============================================================================

# pass device
set pass_array(finger_w)   {{ pass_array.finger_w }}
set pass_array(finger_l)   {{ pass_array.finger_l }}
set pass_array(fingers)    {{ pass_array.fingers | count }}
set pass_array(rows)       {{ pass_array.rows | count }}
# pass device wiring (um)
set pass_array(strap_gap)  {{ pass_array.strap_gap | column }};# met2 gap between a row's S and D straps
set pass_array(via_w)      {{ pass_array.via_w | column }};# via1 columns on the met1 S, D and tie columns
set pass_array(gate_bar_w) {{ pass_array.gate_bar_w | column }};# met1 bar over a row of gate contacts (no wider: S/D columns)
set pass_array(bus_w)      {{ pass_array.bus_w | column }};# met2 S and D buses, 2 um per mA at 10 mA
set pass_array(bus_gap)    {{ pass_array.bus_gap | column }};# bus to the other net's strap ends (wide met2: 0.28)
set pass_array(gate_bus_w) {{ pass_array.gate_bus_w | column }};# met1 G bus
set pass_array(gate_bus_gap) {{ pass_array.gate_bus_gap | column }};# D bus edge to G bus
set pass_array(ring_w)     {{ pass_array.ring_w | column }};# p+ guard ring: tap, li and met1 width
set pass_array(ring_gap)   {{ pass_array.ring_gap | column }};# n-well and buses to the p+ ring's inner edge

# CC1 MOSCAP
set cc1(finger_w)          {{ cc1.finger_w }}
set cc1(finger_l)          {{ cc1.finger_l }}
set cc1(fingers)           {{ cc1.fingers | count }}
# CC1 substrate tie (um)
set cc1(tie_w)             {{ cc1.tie_w | column }};# p-tap strip: tap, li and met1 width
set cc1(tie_gap)           {{ cc1.tie_gap | column }};# n-well edge to the strip (p-tap to n-well: 0.13)

# SCDM, wells joined on X
set scdm(p_finger_w)       {{ scdm.p_finger_w | column }};# node S side, gate on P
set scdm(n_finger_w)       {{ scdm.n_finger_w | column }};# VOUT side, gate on N
set scdm(finger_l)         {{ scdm.finger_l }}
set scdm(fingers)          {{ scdm.fingers | count }}
set scdm(hold_w)           {{ scdm.hold_w | column }};# hold nfet in cut-off
set scdm(hold_l)           {{ scdm.hold_l }}
set scdm(reset_w)          {{ scdm.reset_w | column }};# reset nfet
set scdm(reset_l)          {{ scdm.reset_l }}
# SCDM wiring (um)
set scdm(well_gap)         {{ scdm.well_gap | column }};# n-well filled; keeps the n-tap rings' nsdm 0.38 apart
set scdm(hold_gap)         {{ scdm.hold_gap | column }};# n-well edge to the nfet pair
set scdm(pair_gap)         {{ scdm.pair_gap | column }};# between the nfet rings' psdm (0.38)
set scdm(wire_w)           {{ scdm.wire_w | column }};# met1 of X, VSS and RST at the nfets

# SCDM with its gates joined on X
set scdm_joined(p_finger_w) {{ scdm_joined.p_finger_w | column }};# node S side, well on P
set scdm_joined(n_finger_w) {{ scdm_joined.n_finger_w | column }};# VOUT side, well on N
set scdm_joined(finger_l)  {{ scdm_joined.finger_l }}
set scdm_joined(fingers)   {{ scdm_joined.fingers | count }}
set scdm_joined(hold_w)    {{ scdm_joined.hold_w | column }};# hold nfet in cut-off
set scdm_joined(hold_l)    {{ scdm_joined.hold_l }}
set scdm_joined(reset_w)   {{ scdm_joined.reset_w | column }};# reset nfet
set scdm_joined(reset_l)   {{ scdm_joined.reset_l }}
# SCDM with gates joined, wiring (um)
set scdm_joined(well_gap)  {{ scdm_joined.well_gap | column }};# between the P and N wells (1.27)
set scdm_joined(spine_gap) {{ scdm_joined.spine_gap | column }};# well edge to the met1 spine of X
set scdm_joined(spine_w)   {{ scdm_joined.spine_w }}
set scdm_joined(hold_gap)  {{ scdm_joined.hold_gap | column }};# spine to the nfet pair
set scdm_joined(pair_gap)  {{ scdm_joined.pair_gap | column }};# between the nfet rings' psdm (0.38)
set scdm_joined(wire_w)    {{ scdm_joined.wire_w | column }};# met1 of X, VSS and RST at the nfets

# output capacitor unit
set cout(finger_w)         {{ cout.finger_w }}
set cout(finger_l)         {{ cout.finger_l }}
set cout(fingers)          {{ cout.fingers | count }}
set cout(pitch_x)          {{ cout.pitch_x }}
set cout(pitch_y)          {{ cout.pitch_y }}
set cout(ring_w)           {{ cout.ring_w }}
set cout(gate_bar_w)       {{ cout.gate_bar_w }}
set cout(rail_w)           {{ cout.rail_w }}
set cout(rails)            {{ cout.rails | count }}
