scdm_ac: capacitance and high-pass corner of the SCDM stack
* ============================================================================
* scdm_ac.spice  Capacitance and high-pass corner of the SCDM stack
* ============================================================================

* C is the capacitive part of the current into N, Im(I) / (2 pi f), as in
* kensize cv. Below the corner the resistor shunts the joined gates, and
* Im(I) / (2 pi f) falls as (f/f_c)^2 / (1 + (f/f_c)^2), so f_c is where C
* has fallen to half its value at 1 MHz, not to 0.707 of it.
Xdut p n 0 scdm
Vp p 0 dc {vwell} ac 1
Vn n 0 dc {vwell}
.param vwell = 1.2

.control
set num_threads = 1

* both wells at the regulated output
ac dec 50 100 10meg
let ceff = imag(i(vn)) / (2 * pi * frequency)
meas ac c_hf find ceff at=1e6
let c_corner = 0.5 * c_hf
meas ac f_corner when ceff=c_corner
let c_pf = c_hf * 1e12
let corner_khz = f_corner / 1e3
echo "c_pf = $&c_pf"
echo "corner_khz = $&corner_khz"

* well of the node-S side at 0.6 V, near full load
alter vp dc = 0.6
ac dec 50 100 10meg
let ceff = imag(i(vn)) / (2 * pi * frequency)
meas ac c_hf_low find ceff at=1e6
let c_low_pf = c_hf_low * 1e12
echo "c_low_pf = $&c_low_pf"
.endc
.end
