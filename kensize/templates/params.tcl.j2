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
set pass_array(bus_w)      {{ pass_array.bus_w | column }};# met2 S and D buses, 1 um per mA at 10 mA
set pass_array(bus_gap)    {{ pass_array.bus_gap | column }};# bus to the other net's strap ends (wide met2: 0.28)
set pass_array(gbus_w)     {{ pass_array.gbus_w | column }};# met1 G bus
set pass_array(gbus_gap)   {{ pass_array.gbus_gap | column }};# D bus edge to G bus
set pass_array(ring_w)     {{ pass_array.ring_w | column }};# p+ guard ring: tap, li and met1 width
set pass_array(ring_gap)   {{ pass_array.ring_gap | column }};# n-well and buses to the p+ ring's inner edge

# CC1 MOSCAP
set cc1(finger_w)          {{ cc1.finger_w }}
set cc1(finger_l)          {{ cc1.finger_l }}
set cc1(fingers)           {{ cc1.fingers | count }}

# SCDM stack
set scdm(finger_w)         {{ scdm.finger_w }}
set scdm(finger_l)         {{ scdm.finger_l }}
set scdm(fingers)          {{ scdm.fingers | count }}
set scdm(nfet_w)           {{ scdm.nfet_w | column }};# hold and reset nfets
set scdm(nfet_l)           {{ scdm.nfet_l }}

# SCDM gate resistor, res_xhigh_po_0p35 segments in series
set scdm(res_l)            {{ scdm.res_l }}
set scdm(res_segments)     {{ scdm.res_segments | count }}

# SCDM wiring (um)
set scdm(well_gap)         {{ scdm.well_gap | column }};# between the two MOSCAP wells
set scdm(spine_gap)        {{ scdm.spine_gap | column }};# well edge to the met1 spine of the inner node
set scdm(spine_w)          {{ scdm.spine_w }}
set scdm(res_gap)          {{ scdm.res_gap | column }};# spine to the resistor's p-tap ring

# SCDM stack with its gates joined on X
set scdm_joined(finger_w)  {{ scdm_joined.finger_w }}
set scdm_joined(finger_l)  {{ scdm_joined.finger_l }}
set scdm_joined(fingers)   {{ scdm_joined.fingers | count }}
set scdm_joined(nfet_w)    {{ scdm_joined.nfet_w }}
set scdm_joined(nfet_l)    {{ scdm_joined.nfet_l }}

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
