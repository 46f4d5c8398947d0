scdm_step: inner node of both SCDM arrangements under node S steps
* ============================================================================
* scdm_step.spice  Inner node of both SCDM arrangements under node S steps
* ============================================================================

* Node S steps by 0.4 V in 100 ns at 1 us, down from 1.0 V and up from 0.6 V,
* with VOUT held. Two more stacks sit at the ends of node S (0.3 and 1.6 V)
* with their reset released at 1 us, and show the drift of X from junction
* and device leakage alone.

* devices under test
Xdown        pdown  n 0   0 scdm
Xup          pup    n 0   0 scdm
Xlow         plow   n rst 0 scdm
Xhigh        phigh  n rst 0 scdm
Xjoineddown  pdown  n 0   0 scdm_joined
Xjoinedup    pup    n 0   0 scdm_joined

* n-wells of X to substrate
* Magic extracts no well diode, so it is added with the drawn n-well area and
* perimeter (um, scale 1u in the kit). The sidewall term of the kit's diode
* stops the transient at a forward bias of fc * php (0.27 V), so the perimeter
* is folded into the area by the ratio of the saturation currents, jsw / js.
* The extracted cell already holds the well's capacitance to the substrate,
* so the diode's own adds about 0.2 pF on X, 2% of the node.
* A 0 V source carries the forward current of the falling step.
Vwelldown welldown 0 dc 0
Xwelldown welldown xdown.x sky130_fd_pr__model__parasitic__diode_pd2nw area={well_area} perim=0
Xwellup   0        xup.x   sky130_fd_pr__model__parasitic__diode_pd2nw area={well_area} perim=0
Xwelllow  0        xlow.x  sky130_fd_pr__model__parasitic__diode_pd2nw area={well_area} perim=0
Xwellhigh 0        xhigh.x sky130_fd_pr__model__parasitic__diode_pd2nw area={well_area} perim=0
.param drawn_area      = 2055.3
.param drawn_perimeter = 196.4
.param well_area       = {drawn_area + 1.1734 * drawn_perimeter}

* node S, VOUT and reset
Vpdown pdown 0 pwl(0 1.0 1u 1.0 1.1u 0.6)
Vpup   pup   0 pwl(0 0.6 1u 0.6 1.1u 1.0)
Vplow  plow  0 dc 0.3
Vphigh phigh 0 dc 1.6
Vn     n     0 dc 1.2
Vrst   rst   0 pwl(0 {vdd} 0.9u {vdd} 1u 0)

* junction conductance on X is a few pS at tt, so the default gmin would hide it
.option gmin = 1e-15

.control
set num_threads = 1
tran 10n 1.002m 0 1u

* excursion of X and the well diode
meas tran x_down_min     min v(xdown.x) from=1u to=2u
meas tran x_up_max       max v(xup.x)   from=1u to=2u
meas tran joined_x_down_min min v(xjoineddown.x) from=1u to=2u
meas tran joined_x_up_max   max v(xjoinedup.x)   from=1u to=2u
meas tran well_current_max  max vwelldown#branch from=1u to=1.0011m
meas tran well_q            integ vwelldown#branch from=1u to=1.0011m
let x_down_v          = x_down_min
let x_up_v            = x_up_max
let joined_x_down_v   = joined_x_down_min
let joined_x_up_v     = joined_x_up_max
let well_forward_v    = -x_down_min
let well_charge_pc    = abs(well_q) * 1e12
echo "x_down_v = $&x_down_v"
echo "x_up_v = $&x_up_v"
echo "joined_x_down_v = $&joined_x_down_v"
echo "joined_x_up_v = $&joined_x_up_v"
echo "well_forward_v = $&well_forward_v"
echo "well_charge_pc = $&well_charge_pc"

* drift after the step, from the value at the end of the edge
meas tran x_down_edge find v(xdown.x) at=1.1u
meas tran x_down_10us find v(xdown.x) at=11.1u
meas tran x_down_1ms  find v(xdown.x) at=1.0011m
meas tran x_up_edge   find v(xup.x)   at=1.1u
meas tran x_up_10us   find v(xup.x)   at=11.1u
meas tran x_up_1ms    find v(xup.x)   at=1.0011m
let down_drift_10us_mv = (x_down_10us - x_down_edge) * 1e3
let down_drift_1ms_mv  = (x_down_1ms - x_down_edge) * 1e3
let up_drift_10us_mv   = (x_up_10us - x_up_edge) * 1e3
let up_drift_1ms_mv    = (x_up_1ms - x_up_edge) * 1e3
echo "down_drift_10us_mv = $&down_drift_10us_mv"
echo "down_drift_1ms_mv = $&down_drift_1ms_mv"
echo "up_drift_10us_mv = $&up_drift_10us_mv"
echo "up_drift_1ms_mv = $&up_drift_1ms_mv"

* leakage drift over 1 ms after the reset is released
meas tran x_low_start  find v(xlow.x)  at=1.1u
meas tran x_low_end    find v(xlow.x)  at=1.0011m
meas tran x_high_start find v(xhigh.x) at=1.1u
meas tran x_high_end   find v(xhigh.x) at=1.0011m
let leak_drift_low_mv  = abs(x_low_end - x_low_start) * 1e3
let leak_drift_high_mv = abs(x_high_end - x_high_start) * 1e3
let leak_drift_mv      = leak_drift_low_mv
if leak_drift_high_mv > leak_drift_mv
  let leak_drift_mv = leak_drift_high_mv
end
echo "leak_drift_low_mv = $&leak_drift_low_mv"
echo "leak_drift_high_mv = $&leak_drift_high_mv"
echo "leak_drift_mv = $&leak_drift_mv"

* least gate-to-well voltage of either MOSCAP under the steps
let gate_well = vector(4)
let gate_well[0] = vecmin(v(pdown) - v(xdown.x))
let gate_well[1] = vecmin(v(n) - v(xdown.x))
let gate_well[2] = vecmin(v(pup) - v(xup.x))
let gate_well[3] = vecmin(v(n) - v(xup.x))
let vgb_min_v = vecmin(gate_well)
echo "vgb_min_v = $&vgb_min_v"
.endc
.end
