cc1_ac: capacitance of the CC1 MOSCAP across its depletion region
* ============================================================================
* cc1_ac.spice  Capacitance of the CC1 MOSCAP in depletion
* ============================================================================

Xdut g b cc1
Vg g 0 dc 0.2 ac 1
Vb b 0 dc 1.0

.control
set num_threads = 1

* gate-bulk voltage -0.8 V
ac lin 1 1meg 1meg
let c_vgb_m800_pf = abs(i(vb)) / (2 * pi * 1e6) * 1e12
echo "c_vgb_m800_pf = $&c_vgb_m800_pf"

* gate-bulk voltage -0.5 V, near the depletion minimum
alter vg dc = 0.5
ac lin 1 1meg 1meg
let c_vgb_m500_pf = abs(i(vb)) / (2 * pi * 1e6) * 1e12
echo "c_vgb_m500_pf = $&c_vgb_m500_pf"

* gate-bulk voltage 0 V
alter vg dc = 1.0
ac lin 1 1meg 1meg
let c_vgb_0_pf = abs(i(vb)) / (2 * pi * 1e6) * 1e12
echo "c_vgb_0_pf = $&c_vgb_0_pf"
.endc
.end
