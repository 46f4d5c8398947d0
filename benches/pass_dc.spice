pass_dc: pass array drain current at the dropout point
* ============================================================================
* pass_dc.spice  Pass array current at the dropout point
* ============================================================================

* S at the dropout supply, D at the 1% low output and G at the ss_cold
* floor of node S. The drain current leaves through Vd.
Xdut d g s 0 pass_array
Vs s 0 dc 1.388
Vd d 0 dc 1.188
Vg g 0 dc 0.15

.control
set num_threads = 1

op
let i_ma = i(vd) * 1e3
echo "i_ma = $&i_ma"
.endc
.end
