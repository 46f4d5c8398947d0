loop_x_forced: loop gain of the regulator with X of the SCDM held off its reset value
* ============================================================================
* loop_x_forced.spice  Loop gain with X of the SCDM held off reset
* ============================================================================

* This is benches/loop.spice with X of the three SCDM cells taken to {xforce}
* at the operating point, the state that a power-up without the reset leaves.
* Each X is fed through a 1 TH inductor, a short at DC and open at every
* frequency of the sweep, so the SCDM still couples node S to VOUT in AC
* and only its bias moves. The inductor carries the leakage of the hold and
* reset nfets, which would discharge X over seconds. The figures of
* doc/design.md, section 9.2, were made with four cells and a fourth line.

* X held at its power-up value
Lx1 xdut.xscdm1.x xforce 1e12
Lx2 xdut.xscdm2.x xforce 1e12
Lx3 xdut.xscdm3.x xforce 1e12
Vx  xforce 0 dc {xforce}
.param xforce = 1.62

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
let x_op_v = v(xdut.xscdm1.x)
echo "vout_op_v = $&vout_op_v"
echo "x_op_v = $&x_op_v"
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

echo "lg0_db = $&lg0_db"
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
