scdm_reset: inner node of both SCDM arrangements after the supply ramp
* ============================================================================
* scdm_reset.spice  Inner node of both SCDM arrangements after power-up
* ============================================================================

* Node S follows the supply while the pass device is off, and VOUT rises to
* 1.2 V with it. The start-up circuit holds RST at the supply until VOUT is
* in regulation, modelled here as a release at 20 us.

* devices under test, reset driven and held off
Xreset        p nreset        rst 0 scdm
Xfree         p nfree         0   0 scdm
Xjoinedreset  p njoinedreset  rst 0 scdm_joined
Xjoinedfree   p njoinedfree   0   0 scdm_joined

* n-wells of X to substrate
* Magic extracts no well diode, so it is added with the drawn n-well area and
* perimeter (um, scale 1u in the kit). The sidewall term of the kit's diode
* stops the transient at a forward bias of fc * php (0.27 V), so the perimeter
* is folded into the area by the ratio of the saturation currents, jsw / js.
* The extracted cell already holds the well's capacitance to the substrate,
* so the diode's own adds about 0.2 pF on X, 2% of the node.
Xwellreset 0 xreset.x sky130_fd_pr__model__parasitic__diode_pd2nw area={well_area} perim=0
Xwellfree  0 xfree.x  sky130_fd_pr__model__parasitic__diode_pd2nw area={well_area} perim=0
.param drawn_area      = 2055.3
.param drawn_perimeter = 196.4
.param well_area       = {drawn_area + 1.1734 * drawn_perimeter}

* supply ramp, reset release and a 10 mV probe step on node S
Vp   p   0 pwl(0 0 10u {vdd} 30u {vdd} 30.1u {vdd + 0.01})
Vrst rst 0 pwl(0 0 10u {vdd} 20u {vdd} 20.1u 0)
Vnreset        nreset        0 pwl(0 0 10u 1.2)
Vnfree         nfree         0 pwl(0 0 10u 1.2)
Vnjoinedreset  njoinedreset  0 pwl(0 0 10u 1.2)
Vnjoinedfree   njoinedfree   0 pwl(0 0 10u 1.2)

* junction conductance on X is a few pS at tt, so the default gmin would hide it
.option gmin = 1e-15

.control
set num_threads = 1

* operating point of X at the final bias
alter vrst dc = 0
op
let x_bias        = v(xreset.x)
let joined_x_bias = v(xjoinedreset.x)
setplot const
let x_bias        = op1.x_bias
let joined_x_bias = op1.joined_x_bias

tran 10n 40u
meas tran x_reset_v        find v(xreset.x)       at=29.9u
meas tran x_free_v         find v(xfree.x)        at=29.9u
meas tran joined_x_reset_v find v(xjoinedreset.x) at=29.9u
meas tran joined_x_free_v  find v(xjoinedfree.x)  at=29.9u

* capacitance from the charge of the probe step
meas tran q_reset        integ vnreset#branch       from=30u to=39.9u
meas tran q_free         integ vnfree#branch        from=30u to=39.9u
meas tran q_joined_reset integ vnjoinedreset#branch from=30u to=39.9u
meas tran q_joined_free  integ vnjoinedfree#branch  from=30u to=39.9u
let c_reset_pf        = abs(q_reset) / 0.01 * 1e12
let c_free_pf         = abs(q_free) / 0.01 * 1e12
let joined_c_reset_pf = abs(q_joined_reset) / 0.01 * 1e12
let joined_c_free_pf  = abs(q_joined_free) / 0.01 * 1e12

let x_error_mv        = abs(x_reset_v - const.x_bias) * 1e3
let joined_x_error_mv = abs(joined_x_reset_v - const.joined_x_bias) * 1e3
echo "c_reset_pf = $&c_reset_pf"
echo "c_free_pf = $&c_free_pf"
echo "joined_c_reset_pf = $&joined_c_reset_pf"
echo "joined_c_free_pf = $&joined_c_free_pf"
echo "x_error_mv = $&x_error_mv"
echo "joined_x_error_mv = $&joined_x_error_mv"
.endc
.end
