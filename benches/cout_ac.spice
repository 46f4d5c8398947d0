cout_ac: capacitance of one output capacitor unit
* ============================================================================
* cout_ac.spice  Capacitance of one output capacitor unit
* ============================================================================

Xdut top 0 cout
Vtop top 0 dc 1.2 ac 1

.control
set num_threads = 1

* top plate at the regulated output, then at 0 V
ac lin 1 1meg 1meg
let c_pf = abs(i(vtop)) / (2 * pi * 1e6) * 1e12
echo "c_pf = $&c_pf"
alter vtop dc = 0
ac lin 1 1meg 1meg
let c_zero_pf = abs(i(vtop)) / (2 * pi * 1e6) * 1e12
echo "c_zero_pf = $&c_zero_pf"
.endc
.end
