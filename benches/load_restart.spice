load_restart: output deviation for a load that stops and restarts
* ============================================================================
* load_restart.spice  Load of 0, 10 mA, 0 and 10 mA again, gap {gap}
* ============================================================================

* From no load the load rises to 10 mA at 5 us, falls to nothing at 25 us,
* and rises to 10 mA again after a gap of {gap} (1 us unless the run sets
* it), each edge 100 ns long, and the run ends 20 us after the last edge.
* The undershoot is the DC output at 0.1 mA minus the lowest output from
* 5 us to the end, and the overshoot the highest output over the same time
* minus that DC output. VREF is an ideal 0.9 V source of this bench.

* A false root of the divider stops the run. FB and VOUT must stay within
* 0.1 V of the rails throughout, and FB within 0.1 V of 0.75 VOUT over the
* last microsecond. FB is not held to 0.75 VOUT during the edges, because
* an output that collapses at 0.1 V/ns leaves FB about 0.12 V behind
* through the capacitance of the divider, with no false root.

* regulator
Xdut vdd 0 vref vout vout ldo

* n-well junction on X of each SCDM unit
.include benches/scdm_wells.spice

* supply and reference
Vdd  vdd  0 dc {vdd}
Vref vref 0 dc 0.9

* load, drawn wherever VOUT is above 0.2 V and nothing at 0 V; Vbase sets
* the DC loads, and Vgap carries the gap into the control block
.param gap = 1u
Vbase base 0 dc 0
Vstep step 0 pwl(0 0 5u 0 5.1u 10m 25u 10m 25.1u 0 {25.1u + gap} 0 {25.2u + gap} 10m)
Vgap  gap  0 dc {gap}
Bload vout 0 i = (v(base) + v(step)) * tanh(max(v(vout), 0) / 0.05)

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
let vout_01ma_v = 0
let fb_here     = 0
let stop_s      = 0

* DC output at 0.1 mA
alter vbase dc = 0.1m
op
let vout_01ma_v = v(vout)
let fb_here     = v(xdut.fb)
let stop_s      = v(gap) + 45.2u
if v(gap) lt 0.1u - 1p or v(gap) gt 20u + 1p
  echo "error: the gap is $&v(gap) s, outside 0.1 to 20 us"
  quit 1
end
if abs(vout_01ma_v - 1.2) gt 0.1 or abs(fb_here - 0.9) gt 0.1
  echo "error: VOUT is $&vout_01ma_v V and FB $&fb_here V at 0.1 mA, not in regulation"
  quit 1
end
destroy $curplot
echo "vout_01ma_v = $&vout_01ma_v"

* the load sequence, from the operating point at no load
alter vbase dc = 0
op
let fb_here = v(xdut.fb)
if abs(v(vout) - 1.2) gt 0.1 or abs(fb_here - 0.9) gt 0.1
  echo "error: FB is $&fb_here V at no load, not in regulation"
  quit 1
end
destroy $curplot
tran 1n $&stop_s 0 10n
let fb_above  = vecmax(v(xdut.fb)) - v(vdd)[0]
let out_above = vecmax(v(vout)) - v(vdd)[0]
let fb_below  = -vecmin(v(xdut.fb))
let out_below = -vecmin(v(vout))
if fb_above gt 0.1 or out_above gt 0.1 or fb_below gt 0.1 or out_below gt 0.1
  echo "error: FB or VOUT leaves the rails by more than 0.1 V during the load sequence"
  quit 1
end
let late     = time ge (stop_s - 1u)
let fb_error = vecmax(abs(v(xdut.fb) - 0.75 * v(vout)) * late)
if fb_error gt 0.1
  echo "error: FB leaves 0.75 VOUT by $&fb_error V over the last microsecond"
  quit 1
end
meas tran vout_low_v  min v(vout) from=5u to=$&stop_s
meas tran vout_high_v max v(vout) from=5u to=$&stop_s
let undershoot_mv = (vout_01ma_v - vout_low_v) * 1e3
let overshoot_mv  = (vout_high_v - vout_01ma_v) * 1e3
echo "undershoot_mv = $&undershoot_mv"
echo "overshoot_mv = $&overshoot_mv"
.endc
.end
