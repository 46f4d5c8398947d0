psrr: supply rejection of the regulator from 10 Hz to 1 GHz
* ============================================================================
* psrr.spice  Supply rejection of the regulator at {iload}
* ============================================================================

* A 1 V AC source on the supply drives the closed loop at the operating
* point of {iload}. The rejection is -20 log10 |v(vout) / v(vdd)|, positive
* where the supply is attenuated. The curve goes to psrr.csv in the run's
* folder (frequency in Hz, rejection in dB) for the datasheet. VREF is an
* ideal 0.9 V source of this bench.

* regulator
Xdut vdd 0 vref vout vout ldo

* n-well junction on X of each SCDM unit
.include benches/scdm_wells.spice

* supply with the AC source, reference and load; the load draws {iload}
* wherever VOUT is above 0.2 V and nothing at 0 V
Vdd   vdd  0 dc {vdd} ac 1
Vref  vref 0 dc 0.9
Bload vout 0 i = {iload} * tanh(max(v(vout), 0) / 0.05)
.param iload = 10m

.include benches/convergence.spice
.nodeset v(vout)=1.2 v(xdut.fb)=0.9

.control
set num_threads = 1

op
let vout_op_v = v(vout)
let fb_op_v   = v(xdut.fb)
echo "vout_op_v = $&vout_op_v"
if abs(vout_op_v - 1.2) gt 0.1 or abs(fb_op_v - 0.9) gt 0.1
  echo "error: VOUT is $&vout_op_v V and FB $&fb_op_v V at the operating point, not in regulation"
  quit 1
end

ac dec 20 10 1g
let psrr_db = -db(v(vout) / v(vdd))
meas ac psrr_1mhz_db find psrr_db at=1meg
meas ac psrr_min_db min psrr_db
wrdata psrr.csv psrr_db
.endc
.end
