pass_vsd: pass array voltage at 10 mA with the gate at the node S floor
* ============================================================================
* pass_vsd.spice  Pass array source-drain voltage at 10 mA
* ============================================================================

* Two copies, each driven by 10 mA, so one operating point gives both
* figures. A DC sweep of the rc-extracted array takes tens of minutes.

* S held at the dropout supply, 10 mA drawn from D
Xheld_source d1 g s1 0 pass_array
Vs1 s1 0 dc 1.388
Id1 d1 0 dc 10m

* D held at the 1% low output, 10 mA fed into S
Xheld_drain d2 g s2 0 pass_array
Vd2 d2 0 dc 1.188
Is2 0 s2 dc 10m

Vg g 0 dc 0.15

.control
set num_threads = 1

op
let vsd_mv = (v(s1) - v(d1)) * 1e3
let dropout_mv = (v(s2) - v(d2)) * 1e3
echo "vsd_mv = $&vsd_mv"
echo "dropout_mv = $&dropout_mv"
.endc
.end
