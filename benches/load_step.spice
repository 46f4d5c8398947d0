load_step: output deviation for a 0.1 to 10 mA load step and back
* ============================================================================
* load_step.spice  Load step of the regulator, 0.1 to 10 mA and back
* ============================================================================

* The load rises from 0.1 to 10 mA at 5 us and falls back at 25 us, each
* edge 100 ns long. The undershoot is the DC output at 0.1 mA minus the
* lowest output from 5 to 25 us; the overshoot is the highest output from
* 25 to 60 us minus the same DC output. Each settling time runs from the
* start of its edge to the last time the output leaves a band of 1% about
* the DC output at the new load: 10 mA for the rise, 0.1 mA for the fall.
* An output that has not settled by the end of its window gives no
* settling time, so both are listed in may_fail. FB must follow 0.75 VOUT
* within 0.1 V throughout, so a false root of the divider stops the run.
* VREF is an ideal 0.9 V source of this bench.

* regulator
Xdut vdd 0 vref vout vout ldo

* n-well junction on X of each SCDM unit
.include benches/scdm_wells.spice

* supply and reference
Vdd   vdd  0 dc {vdd}
Vref  vref 0 dc 0.9

* load: a base current and the step on top of it, drawn wherever VOUT is
* above 0.2 V and nothing at 0 V
Vbase base 0 dc 0.1m
Vstep step 0 pwl(0 0 5u 0 5.1u 9.9m 25u 9.9m 25.1u 0)
Bload vout 0 i = (v(base) + v(step)) * tanh(max(v(vout), 0) / 0.05)

* load capacitance that the testbench adds at VOUT, none unless the run sets it
Cload vout 0 {cload}
.param cload = 0

.include benches/convergence.spice
.nodeset v(vout)=1.2 v(xdut.fb)=0.9

.control
set num_threads = 1

* The inner nodes of the drivers of node S hold a few fC, below the default
* chgtol of 10 fC, so the step control passed over their switching and the
* deviation moved by up to 21 mV with the maximum step. With these two the
* figures at ss_hot lie within 1 mV of a run with a 0.5 ns maximum step.
option trtol=1 chgtol=1e-16

* Every value that outlives an operating point is made before the first.
let vout_10ma_v  = 0
let vout_01ma_v  = 0
let fb_here      = 0

* DC outputs at 10 and 0.1 mA
alter vbase dc = 10m
op
let vout_10ma_v = v(vout)
let fb_here     = v(xdut.fb)
if abs(vout_10ma_v - 1.2) gt 0.1 or abs(fb_here - 0.9) gt 0.1
  echo "error: VOUT is $&vout_10ma_v V and FB $&fb_here V at 10 mA, not in regulation"
  quit 1
end
destroy $curplot
alter vbase dc = 0.1m
op
let vout_01ma_v = v(vout)
let fb_here     = v(xdut.fb)
if abs(vout_01ma_v - 1.2) gt 0.1 or abs(fb_here - 0.9) gt 0.1
  echo "error: VOUT is $&vout_01ma_v V and FB $&fb_here V at 0.1 mA, not in regulation"
  quit 1
end
destroy $curplot
echo "vout_10ma_v = $&vout_10ma_v"
echo "vout_01ma_v = $&vout_01ma_v"

* the step, from the operating point at 0.1 mA
tran 1n 60u 0 10n
let fb_error = vecmax(abs(v(xdut.fb) - 0.75 * v(vout)))
if fb_error gt 0.1
  echo "error: FB leaves 0.75 VOUT by $&fb_error V during the step"
  quit 1
end
meas tran vout_low_v  min v(vout) from=5u to=25u
meas tran vout_high_v max v(vout) from=25u to=60u
let undershoot_mv = (vout_01ma_v - vout_low_v) * 1e3
let overshoot_mv  = (vout_high_v - vout_01ma_v) * 1e3
echo "undershoot_mv = $&undershoot_mv"
echo "overshoot_mv = $&overshoot_mv"

* Settling: the first point after the last one outside the band, within
* each window. A window whose last point is still outside gives no figure.
* The points before a window count as outside, so an output that never
* leaves its band settles at the edge instead of at the second point.
let point    = vector(length(time))
let up_win   = (time ge 5u) * (time le 25u)
let down_win = (time ge 25u) * (time le 60u)
let up_out   = abs(v(vout) - vout_10ma_v) gt 0.01 * vout_10ma_v
let down_out = abs(v(vout) - vout_01ma_v) gt 0.01 * vout_01ma_v
let up_last    = vecmax((up_out * up_win + (time lt 5u)) * point)
let down_last  = vecmax((down_out * down_win + (time lt 25u)) * point)
let up_end     = vecmax(up_win * point)
let down_end   = vecmax(down_win * point)
if up_last lt up_end
  let settle_up_us = (time[up_last + 1] - 5u) * 1e6
  echo "settle_up_us = $&settle_up_us"
else
  echo "note: the output is still outside 1% of its 10 mA value at 25 us"
end
if down_last lt down_end
  let settle_down_us = (time[down_last + 1] - 25u) * 1e6
  echo "settle_down_us = $&settle_down_us"
else
  echo "note: the output is still outside 1% of its 0.1 mA value at 60 us"
end
.endc
.end
