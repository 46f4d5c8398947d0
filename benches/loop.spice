loop: loop gain of the regulator by Tian's double injection
* ============================================================================
* loop.spice  Loop gain of the regulator by double injection
* ============================================================================

* The loop is broken between VOUT (pass device, C_L and load) and VSENSE
* (the divider). Vi injects a voltage in series and Ii a current into VOUT,
* each in its own AC run. With Tv = -v(vo)/v(vs) from the first run and
* Ti = -i(vo side)/i(vs side) from the second, where i(Vi) is the current
* into the divider side and 1 + i(Vi) the rest of the injected ampere,
* T = (Tv Ti - 1) / (Tv + Ti + 2), the return ratio of the loop.
* VREF is an ideal 0.9 V source of this bench.

* regulator, broken at VSENSE
Xdut vdd 0 vref vo vs ldo

* n-well junction on X of each SCDM unit
.include benches/scdm_wells.spice

* supply, reference and load; the load draws {iload} wherever VOUT is
* above 0.2 V and nothing at 0 V, and is a pure current sink at 1.2 V
Vdd   vdd  0 dc {vdd}
Vref  vref 0 dc 0.9
Bload vo   0 i = {iload} * tanh(max(v(vo), 0) / 0.05)

* load capacitance that the testbench adds at VOUT, none unless the run sets it
Cload vo 0 {cload}
.param cload = 0

* probe
Vi vs vo dc 0 ac {av}
Ii 0  vo dc 0 ac {ai}
.param av = 1
.param ai = 0
.param iload = 10m

* The divider's res_xhigh_po model turns negative near 250 V, and a bare
* operating point can settle there with VOUT at the supply or far below
* ground. The nodesets and the clamps keep Newton near regulation, and an
* operating point off regulation stops the run.
.include benches/convergence.spice
.nodeset v(vo)=1.2 v(vs)=1.2 v(xdut.fb)=0.9

.control
set num_threads = 1

* voltage injection
op
let vout_op_v = v(vo)
let fb_op_v   = v(xdut.fb)
set operating_point = $curplot
echo "vout_op_v = $&vout_op_v"
if abs(vout_op_v - 1.2) gt 0.1 or abs(fb_op_v - 0.9) gt 0.1
  echo "error: VOUT is $&vout_op_v V and FB $&fb_op_v V at the operating point, not in regulation"
  quit 1
end
ac dec 50 10 10g
let tv = -v(vo) / v(vs)
set voltage_run = $curplot

* current injection, on the same operating point
alterparam av = 0
alterparam ai = 1
reset
op
let vout_moved_v = v(vo) - {$operating_point}.vout_op_v
if abs(vout_moved_v) gt 1u
  echo "error: VOUT at the operating point moved by $&vout_moved_v V after the reset"
  quit 1
end
ac dec 50 10 10g
let ti = -(i(vi) + 1) / i(vi)

* loop gain, phase unwrapped from 10 Hz
let loop_gain  = ({$voltage_run}.tv * ti - 1) / ({$voltage_run}.tv + ti + 2)
let loop_mag   = mag(loop_gain)
let loop_phase = cph(loop_gain) * 180 / pi
let lg0_db     = db(loop_mag[0])

* last downward crossing of |T| = 1
meas ac ugf_hz when loop_mag=1 fall=last
meas ac phase_deg find loop_phase when loop_mag=1 fall=last
let pm_deg  = 180 + phase_deg
let ugf_mhz = ugf_hz / 1e6

* loop gain a decade below the crossing
let decade_hz = ugf_hz / 10
meas ac decade_mag find loop_mag at=$&decade_hz
let lg_decade_db = db(decade_mag)

echo "lg0_db = $&lg0_db"
echo "lg_decade_db = $&lg_decade_db"
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
