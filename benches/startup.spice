startup: power-up of the regulator from a supply ramp into a resistive load
* ============================================================================
* startup.spice  Power-up of the regulator into a resistive load
* ============================================================================

* The supply ramps from 0 to {vdd} in {ramp} (10 us unless set, 1 us to
* 1 ms) and then holds until 550 us after the ramp, 560 us for the 10 us
* ramp. The maximum step is 10 ns, or a ten-thousandth of a ramp longer
* than 100 us (100 ns for 1 ms), to keep the slow ramps within the CI
* budget. The load is a resistor that draws {iload} at 1.2 V. An iload of 0
* means no load, and the resistor is then 1.2 V / 1 pA, 1.2 Tohm. Cload is
* a load capacitance of this bench, none by default. The final value is
* VOUT at an operating point at the full supply with the same load, and X
* of the first SCDM cell is judged against its value there.
*
* The settling time runs from the start of the ramp to the first point after
* the last one outside 1% of the final value. The ripple is VOUT peak to
* peak over the last 100 us. A reset released less than 100 us before that
* window would ring the output inside it, so the run is then made again to
* 200 us after the release. An output that has not settled when that
* window opens stops the run, so the window never holds the start-up
* itself. The reset of the SCDM is held while the supply rises and for a
* few hundred microseconds after it stops (doc/design.md, section 9.1), and
* at no load the output rings until it is released. X is judged only
* where the reset has been released: RST above a tenth of the supply over
* the last microsecond stops the run. The release time is the last point
* with RST above half the supply. FB must follow 0.75 VOUT within 0.1 V
* throughout. VREF is an ideal 0.9 V source of this bench.

* regulator
Xdut vdd 0 vref vout vout ldo

* n-well junction on X of each SCDM unit
.include benches/scdm_wells.spice

* supply ramp and reference; the operating point takes the dc value, and
* Vramp carries the ramp into the control block
Vdd   vdd  0 dc {vdd} pwl(0 0 {ramp} {vdd})
Vref  vref 0 dc 0.9
Vramp ramp 0 dc {ramp}
.param ramp = 10u

* load
Rload vout 0 {1.2 / max(iload, 1e-12)}
Cload vout 0 {cload}
.param iload = 10m
.param cload = 0

.include benches/convergence.spice
.nodeset v(vout)=1.2 v(xdut.fb)=0.9

.control
set num_threads = 1

* Every value that outlives an operating point is made before the first.
* X starts far outside the rails, so a probe that finds no node stops the run.
let vout_op_v = 0
let fb_op_v   = 0
let x_op_v    = 10
let stop_s    = 0
let step_s    = 0
let late_s    = 0
let window_s  = 0
let release_s = 0

* final value, at the full supply
op
let vout_op_v = v(vout)
let fb_op_v   = v(xdut.fb)
let x_op_v    = v(xdut.xscdm1.x)
let stop_s    = v(ramp) + 550u
let step_s    = 10n
if v(ramp) gt 100u
  let step_s = v(ramp) / 10000
end
let late_s    = stop_s - 1u
let window_s  = stop_s - 100u
if v(ramp) lt 1u - 1p or v(ramp) gt 1m + 1p
  echo "error: the ramp is $&v(ramp) s, outside 1 us to 1 ms"
  quit 1
end
if abs(vout_op_v - 1.2) gt 0.1 or abs(fb_op_v - 0.9) gt 0.1
  echo "error: VOUT is $&vout_op_v V and FB $&fb_op_v V at the operating point, not in regulation"
  quit 1
end
if abs(x_op_v) gt 5
  echo "error: X of xscdm1 is not found at the operating point"
  quit 1
end
destroy $curplot
echo "vout_op_v = $&vout_op_v"

* power-up
tran 1n $&stop_s 0 $&step_s
let point     = vector(length(time))
let held      = v(xdut.rst) gt 0.5 * v(vdd)[length(time) - 1]
let release_s = time[vecmax(held * point)]

* A release within 100 us of the ripple window rings the output inside it,
* so the run is made again to 200 us after the release, and the window then
* opens 100 us after it.
if release_s gt window_s - 100u
  let stop_s   = release_s + 200u
  let late_s   = stop_s - 1u
  let window_s = stop_s - 100u
  destroy $curplot
  tran 1n $&stop_s 0 $&step_s
end
let fb_error = vecmax(abs(v(xdut.fb) - 0.75 * v(vout)))
if fb_error gt 0.1
  echo "error: FB leaves 0.75 VOUT by $&fb_error V during the power-up"
  quit 1
end

* release of the reset
let point      = vector(length(time))
let held       = v(xdut.rst) gt 0.5 * v(vdd)[length(time) - 1]
let release_us = time[vecmax(held * point)] * 1e6
let rst_late_v = vecmax(v(xdut.rst) * (time ge late_s))
if rst_late_v gt 0.1 * v(vdd)[length(time) - 1]
  echo "error: RST is still at $&rst_late_v V over the last microsecond"
  quit 1
end
echo "release_us = $&release_us"

* last microsecond and the ripple window
meas tran late_low    min v(vout) from=$&late_s to=$&stop_s
meas tran late_high   max v(vout) from=$&late_s to=$&stop_s
meas tran window_low  min v(vout) from=$&window_s to=$&stop_s
meas tran window_high max v(vout) from=$&window_s to=$&stop_s
let vout_late_min_v = late_low
let vout_late_max_v = late_high
let vout_peak_v     = vecmax(v(vout))
let late            = time ge late_s
let x_error_mv      = vecmax(abs(v(xdut.xscdm1.x) - x_op_v) * late) * 1e3
let ripple_mv       = (window_high - window_low) * 1e3
echo "vout_late_min_v = $&vout_late_min_v"
echo "vout_late_max_v = $&vout_late_max_v"
echo "vout_peak_v = $&vout_peak_v"
echo "x_error_mv = $&x_error_mv"

* Settling: the first point after the last one outside the band. A run
* whose last point is still outside gives no figure and stops. The dip is
* the lowest output from the first point inside the band on.
let outside = abs(v(vout) - vout_op_v) gt 0.01 * vout_op_v
let last    = vecmax(outside * point)
let final   = length(time) - 1
let first   = vecmin(point + outside * length(time))
let vout_dip_v = vecmin(v(vout) + (point lt first) * 10)
echo "vout_dip_v = $&vout_dip_v"
if last ge final
  echo "error: the output is still outside 1% of its final value at the end of the run"
  quit 1
end
let settle_us = time[last + 1] * 1e6
let window_us = window_s * 1e6
echo "settle_us = $&settle_us"
echo "window_us = $&window_us"
if settle_us gt window_us
  echo "error: the output settles at $&settle_us us, inside the ripple window from $&window_us us"
  quit 1
end
echo "ripple_mv = $&ripple_mv"
.endc
.end
