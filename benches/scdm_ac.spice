scdm_ac: capacitance and high-pass corner of both SCDM arrangements
* ============================================================================
* scdm_ac.spice  Capacitance and high-pass corner of both SCDM arrangements
* ============================================================================

* C is the capacitive part of the current into N, Im(I) / (2 pi f), as in
* kensize cv. Below the corner the conductance on X shunts it, and
* Im(I) / (2 pi f) falls as (f/f_c)^2 / (1 + (f/f_c)^2), so f_c is where C
* has fallen to half its value at 1 MHz, not to 0.707 of it. At the cold
* corners it lies below 1 mHz, so the sweep starts at 1 uHz.

* devices under test
Xdut p n 0 0 scdm
Xjoined pj nj 0 0 scdm_joined

* n-well of X to substrate
* Magic extracts no well diode, so it is added with the drawn n-well area and
* perimeter (um, scale 1u in the kit). The sidewall term of the kit's diode
* stops the transient at a forward bias of fc * php (0.27 V), so the perimeter
* is folded into the area by the ratio of the saturation currents, jsw / js.
* The extracted cell already holds the well's capacitance to the substrate,
* so the diode's own adds about 0.2 pF on X, 2% of the node.
Xwell 0 xdut.x sky130_fd_pr__model__parasitic__diode_pd2nw area={well_area} perim=0
.param drawn_area      = 2055.3
.param drawn_perimeter = 196.4
.param well_area       = {drawn_area + 1.1734 * drawn_perimeter}

* node S side and VOUT side
Vp  p  0 dc 0.3 ac 1
Vn  n  0 dc 1.2
Vpj pj 0 dc 0.3 ac 1
Vnj nj 0 dc 1.2

* junction conductance on X is a few pS at tt, so the default gmin would hide it
.option gmin = 1e-15

.control
set num_threads = 1

* capacitance over node S, 0.3 to 1.6 V
setplot const
let c_stack  = vector(14)
let c_joined = vector(14)
let k = 0
while k < 14
  let vs = 0.3 + 0.1 * k
  alter vp  dc = $&vs
  alter vpj dc = $&vs
  ac lin 1 1e6 1e6
  let c_stack[k]  = imag(vn#branch) / (2 * pi * 1e6)
  let c_joined[k] = imag(vnj#branch) / (2 * pi * 1e6)
  destroy $curplot
  let k = k + 1
end
setplot const

let c_mean_pf        = mean(c_stack) * 1e12
let c_var_pct        = (vecmax(c_stack) - vecmin(c_stack)) / mean(c_stack) * 100
let joined_c_mean_pf = mean(c_joined) * 1e12
let joined_c_var_pct = (vecmax(c_joined) - vecmin(c_joined)) / mean(c_joined) * 100
echo "c_mean_pf = $&c_mean_pf"
echo "c_var_pct = $&c_var_pct"
echo "joined_c_mean_pf = $&joined_c_mean_pf"
echo "joined_c_var_pct = $&joined_c_var_pct"

* high-pass corner at both ends of node S
let fc_ends        = vector(2)
let joined_fc_ends = vector(2)
let k = 0
while k < 2
  let vs = 0.3 + 1.3 * k
  alter vp  dc = $&vs
  alter vpj dc = $&vs
  ac dec 20 1e-6 1e7
  let c  = imag(vn#branch) / (2 * pi * frequency)
  let cj = imag(vnj#branch) / (2 * pi * frequency)
  meas ac c_high  find c  at=1e6
  meas ac cj_high find cj at=1e6
  let c_half  = 0.5 * c_high
  let cj_half = 0.5 * cj_high
  meas ac f_half  when c=c_half
  meas ac fj_half when cj=cj_half
  let const.fc_ends[k]        = f_half
  let const.joined_fc_ends[k] = fj_half
  destroy $curplot
  let k = k + 1
end
setplot const

let fc_hz        = vecmax(fc_ends)
let joined_fc_hz = vecmax(joined_fc_ends)
echo "fc_hz = $&fc_hz"
echo "joined_fc_hz = $&joined_fc_hz"
.endc
.end
