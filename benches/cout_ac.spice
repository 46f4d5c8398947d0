cout_ac: capacitance of one output capacitor unit
* ============================================================================
* cout_ac.spice  Capacitance of one output capacitor unit
* ============================================================================

* C is the capacitive part of the current into the held VSS plate,
* Im(I) / (2 pi f), as in kensize cv.
Xdut top vss cout
Vtop top 0 dc 1.2 ac 1
Vvss vss 0 dc 0

.control
set num_threads = 1

* top plate at the regulated output, then at 0 V
ac lin 1 1meg 1meg
let c_pf = imag(i(vvss)) / (2 * pi * 1e6) * 1e12
echo "c_pf = $&c_pf"
alter vtop dc = 0
ac lin 1 1meg 1meg
let c_zero_pf = imag(i(vvss)) / (2 * pi * 1e6) * 1e12
echo "c_zero_pf = $&c_zero_pf"
.endc
.end
