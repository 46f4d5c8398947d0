dropout: supply minus output at 10 mA where the output has fallen 1%
* ============================================================================
* dropout.spice  Dropout of the regulator at 10 mA
* ============================================================================

* The output at the corner supply is the reference. The dropout is the
* supply minus the output where the output is 1% below that reference,
* found by bisection of the supply with an operating point at each step,
* and V(S) there is printed beside it: the gate drive that the second
* stage has left (design review P2). Every operating point must hold FB
* within 0.1 V of 0.75 VOUT, so a false root of the divider stops the run.
* The output falls monotonically with the supply in this range, which the
* bisection assumes. VREF is an ideal 0.9 V source of this bench.

* regulator
Xdut vdd 0 vref vout vout ldo

* n-well junction on X of each SCDM unit
.include benches/scdm_wells.spice

* supply, reference and load; the load draws 10 mA wherever VOUT is above
* 0.2 V and nothing at 0 V
Vdd   vdd  0 dc {vdd}
Vref  vref 0 dc 0.9
Bload vout 0 i = 10m * tanh(max(v(vout), 0) / 0.05)

.include benches/convergence.spice
.nodeset v(vout)=1.2 v(xdut.fb)=0.9

.control
set num_threads = 1

* Every value that outlives an operating point is made before the first.
let vout_corner_v = 0
let vout_drop_v   = 0
let vout_low_v    = 0
let fb_error      = 0
let fb_corner_v   = 0
let vdd_corner_v  = 0
let vdd_low       = 1.2
let vdd_high      = 0
let vdd_mid       = 0
let vs_dropout_v  = 0
let halving       = 0

* output at the corner supply
op
let vout_corner_v = v(vout)
let fb_corner_v   = v(xdut.fb)
let vdd_corner_v  = v(vdd)
if abs(vout_corner_v - 1.2) gt 0.1 or abs(fb_corner_v - 0.9) gt 0.1
  echo "error: VOUT is $&vout_corner_v V and FB $&fb_corner_v V at the corner supply, not in regulation"
  quit 1
end
let vout_drop_v = 0.99 * vout_corner_v
echo "vout_corner_v = $&vout_corner_v"
destroy $curplot

* Bisection on the supply between 1.2 V, where the output must be below
* the 1% point, and the corner supply, where it is above; 16 halvings
* leave the point within 0.01 mV.
alter vdd dc = 1.2
op
let vout_low_v = v(vout)
let fb_error   = abs(v(xdut.fb) - 0.75 * vout_low_v)
if fb_error gt 0.1
  echo "error: FB is $&fb_error V away from 0.75 VOUT at a supply of 1.2 V"
  quit 1
end
if vout_low_v ge vout_drop_v
  echo "error: VOUT is $&vout_low_v V at a supply of 1.2 V, not below the 1% point"
  quit 1
end
destroy $curplot
let vdd_high = vdd_corner_v
while halving < 16
  let vdd_mid = (vdd_low + vdd_high) / 2
  alter vdd dc = $&vdd_mid
  op
  let vout_here = v(vout)
  let fb_error  = abs(v(xdut.fb) - 0.75 * vout_here)
  if fb_error gt 0.1
    echo "error: FB is $&fb_error V away from 0.75 VOUT at a supply of $&vdd_mid V"
    quit 1
  end
  if vout_here lt vout_drop_v
    let vdd_low = vdd_mid
  else
    let vdd_high = vdd_mid
    let vs_dropout_v = v(xdut.s)
  end
  destroy $curplot
  let halving = halving + 1
end
let dropout_mv = (vdd_high - vout_drop_v) * 1e3
echo "vs_dropout_v = $&vs_dropout_v"
echo "dropout_mv = $&dropout_mv"
.endc
.end
