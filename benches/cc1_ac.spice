cc1_ac: capacitance of the CC1 MOSCAP across its depletion region
* ============================================================================
* cc1_ac.spice  Capacitance of the CC1 MOSCAP in depletion
* ============================================================================

* The well sits on node A, 0.75 V at tt, as in kensize cv. C is the
* capacitive part of the current into the well, Im(I) / (2 pi f).
Xdut g b 0 cc1
Vg g 0 dc -0.05 ac 1
Vb b 0 dc 0.75

.control
set num_threads = 1

* gate-bulk voltage -0.8 V
ac lin 1 1meg 1meg
let c_vgb_m800_pf = imag(i(vb)) / (2 * pi * 1e6) * 1e12
echo "c_vgb_m800_pf = $&c_vgb_m800_pf"

* gate-bulk voltage -0.5 V, near the depletion minimum
alter vg dc = 0.25
ac lin 1 1meg 1meg
let c_vgb_m500_pf = imag(i(vb)) / (2 * pi * 1e6) * 1e12
echo "c_vgb_m500_pf = $&c_vgb_m500_pf"

* gate-bulk voltage 0 V
alter vg dc = 0.75
ac lin 1 1meg 1meg
let c_vgb_0_pf = imag(i(vb)) / (2 * pi * 1e6) * 1e12
echo "c_vgb_0_pf = $&c_vgb_0_pf"

* gate-bulk voltage +0.4 V, near the no-load point
alter vg dc = 1.15
ac lin 1 1meg 1meg
let c_vgb_p400_pf = imag(i(vb)) / (2 * pi * 1e6) * 1e12
echo "c_vgb_p400_pf = $&c_vgb_p400_pf"
.endc
.end
