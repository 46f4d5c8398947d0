line_step: output excursion for a 1.6 to 1.95 V supply step and back
* ============================================================================
* line_step.spice  Supply step of the regulator at 10 mA, 1.6 to 1.95 V and back
* ============================================================================

* The supply rises from 1.6 to 1.95 V at 5 us and falls back at 25 us, each
* edge {edge} long (1 us unless the run sets it), with 10 mA of load. The
* deviation is the largest distance of the output over the whole run from
* its DC value at the corner's supply {vdd} and 10 mA, so the line
* regulation from {vdd} to either end of the range counts in it. FB must
* follow 0.75 VOUT within 0.1 V throughout, so a false root of the divider
* stops the run. VREF is an ideal 0.9 V source of this bench.

* regulator
Xdut vdd 0 vref vout vout ldo

* n-well junction on X of each SCDM unit
.include benches/scdm_wells.spice

* supply and reference; the operating point takes the DC value and the
* transient starts from the first point of the ramp
.param edge = 1u
Vdd  vdd  0 dc {vdd} pwl(0 1.6 5u 1.6 {5u + edge} 1.95 25u 1.95 {25u + edge} 1.6)
Vref vref 0 dc 0.9

* load: 10 mA wherever VOUT is above 0.2 V and nothing at 0 V
Bload vout 0 i = 10m * tanh(max(v(vout), 0) / 0.05)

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
let vout_dc_v = 0
let fb_here   = 0

* DC output at the corner's supply and 10 mA
op
let vout_dc_v = v(vout)
let fb_here   = v(xdut.fb)
if abs(vout_dc_v - 1.2) gt 0.1 or abs(fb_here - 0.9) gt 0.1
  echo "error: VOUT is $&vout_dc_v V and FB $&fb_here V at the corner's supply, not in regulation"
  quit 1
end
destroy $curplot
echo "vout_dc_v = $&vout_dc_v"

* both steps, from that operating point
tran 1n 45u 0 10n
let fb_error = vecmax(abs(v(xdut.fb) - 0.75 * v(vout)))
if fb_error gt 0.1
  echo "error: FB leaves 0.75 VOUT by $&fb_error V during the steps"
  quit 1
end
let deviation_mv = vecmax(abs(v(vout) - vout_dc_v)) * 1e3
echo "deviation_mv = $&deviation_mv"
.endc
.end
