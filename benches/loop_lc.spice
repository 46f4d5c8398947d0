loop_lc: loop gain of the regulator broken by an inductor and a capacitor
* ============================================================================
* loop_lc.spice  Loop gain of the regulator by an LC break
* ============================================================================

* The loop is broken between VOUT and VSENSE as in loop.spice, here by Lbrk
* from VOUT to VSENSE, which closes the loop for the operating point, and
* Cbrk from the AC source to VSENSE. Above the break VSENSE follows the
* source and VOUT is free, so T = -v(vo)/v(vs) directly.
*
* Lbrk = 1 GH and Cbrk = 1 F put the LC resonance near 5 uHz. At the 10 Hz
* start of the sweep, Lbrk is 63 GOhm against VOUT and Cbrk 16 mOhm against
* the divider, and the part of VOUT that leaks back to VSENSE through Lbrk
* is 1/(w^2 L C), about 2.5e-13, far below 1/T.
*
* Driven from the source, the divider no longer loads VOUT. At light loads
* and low frequency the pass device's output resistance is near the
* divider's, and the bare break reads the gain some dB high. A replica of the
* divider (the rfb cell, as in the regulator) is therefore AC-coupled to
* VOUT through Crep and held at VOUT's DC level by Erep through Lrep, so it
* loads VOUT at AC exactly as the divider does and draws nothing from VOUT
* at DC. Note that its mismatch draw is its own.
* VREF is an ideal 0.9 V source of this bench.

* regulator, broken at VSENSE
Xdut vdd 0 vref vo vs ldo

* n-well junction on X of each SCDM unit
.include benches/scdm_wells.spice

* supply, reference and load, as in loop.spice
Vdd   vdd  0 dc {vdd}
Vref  vref 0 dc 0.9
Bload vo   0 i = {iload} * tanh(max(v(vo), 0) / 0.05)
.param iload = 10m

* break
Lbrk vo  vs  1g
Cbrk vs  inj 1
Vinj inj 0   dc 0 ac 1

* divider replica
Xrep  rep    rep_fb 0 rfb
Erep  follow 0      vo 0 1
Lrep  follow rep    1g
Crep  vo     rep    1

.include benches/convergence.spice
.nodeset v(vo)=1.2 v(vs)=1.2 v(xdut.fb)=0.9 v(rep)=1.2 v(rep_fb)=0.9

.control
set num_threads = 1

* operating point, with the loop closed through Lbrk
op
let vout_op_v = v(vo)
let fb_op_v   = v(xdut.fb)
echo "vout_op_v = $&vout_op_v"
if abs(vout_op_v - 1.2) gt 0.1 or abs(fb_op_v - 0.9) gt 0.1
  echo "error: VOUT is $&vout_op_v V and FB $&fb_op_v V at the operating point, not in regulation"
  quit 1
end
let replica_fb_v = v(rep_fb)
if abs(replica_fb_v - fb_op_v) gt 10m
  echo "error: the divider replica sits at $&replica_fb_v V, the divider at $&fb_op_v V"
  quit 1
end

* loop gain, phase unwrapped from 10 Hz
ac dec 50 10 10g
let loop_gain  = -v(vo) / v(vs)
let loop_mag   = mag(loop_gain)
let loop_phase = cph(loop_gain) * 180 / pi
let lc_lg0_db  = db(loop_mag[0])

* last downward crossing of |T| = 1
meas ac lc_ugf_hz when loop_mag=1 fall=last
meas ac lc_phase_deg find loop_phase when loop_mag=1 fall=last
let lc_pm_deg  = 180 + lc_phase_deg
let lc_ugf_mhz = lc_ugf_hz / 1e6

echo "lc_lg0_db = $&lc_lg0_db"
echo "lc_pm_deg = $&lc_pm_deg"
echo "lc_ugf_mhz = $&lc_ugf_mhz"
.endc
.end
