loop_model: small-signal circuit of the LDO loop in ideal sources
* ============================================================================
* loop_model.spice  Ideal-source circuit of the loop model
* ============================================================================

* This deck checks kensize's circuit model by a second simulation. It holds
* ideal controlled sources only, so it is never part of a signed-off block.
* The element values come as .param lines inserted after the title.

* loop broken at the feedback gate, VREF at AC ground
Vtest t 0 dc 0 ac 1

* first stage: Mi1 on the diode A, Mi2 on O1, split by d_i and d_T
Gin1   a  0 t 0 {gm_i * (0.5 + d_i)}
Gin2   o1 0 t 0 {-gm_i * (0.5 - d_i)}
Gtail1 a  0 w 0 {-gm_T * (0.5 + d_T)}
Gtail2 o1 0 w 0 {-gm_T * (0.5 - d_T)}
Gdiode a  0 a 0 {gm_A}
Gcopy  o1 0 a 0 {k_M * gm_A}
CA     a  0 {C_A}
Ri     o1 0 {R_i}
Ci     o1 0 {C_i}

* second stage, non-inverting from O1 behind the delay of its mirror, and
* inverting from A, onto node S
Gmirror d 0 o1 0 -1
Rd      d 0 1
Cd      d 0 {tau_S}
Gsecond 0 s d  0 {gm_S}
Gpush   s 0 a  0 {gm_SA}

* drain charge of the second stage: 1 F capacitors into zero-volt sources
* give the derivative of each path's drive as a current
Eslope1 q1 0 d 0 1
Cslope1 q1 r1 1
Vslope1 r1 0 dc 0
Flead   s  0 Vslope1 {gm_S * tau_Z}
Eslope2 q2 0 a 0 1
Cslope2 q2 r2 1
Vslope2 r2 0 dc 0
Fpush   0  s Vslope2 {C_SA}
RS      s 0 {R_S}
CS      s 0 {C_S}

* adaptive tail: W follows node S behind the delay of its diode
Gsense w 0 s 0 -1
Rw     w 0 1
Cw     w 0 {tau_T}

* compensation branches
RC1 s  x1 {R_C1}
CC1 x1 a  {C_C1}
CX1 x1 0  {C_X1}
RC2 s  x2 {R_C2}
CC2 x2 out {C_C2}
CX2 x2 0  {C_X2}

* pass device, its gate-drain capacitance, load and divider
Gpass out 0 s 0 {gm_P}
CGD   s   out {C_GD}
RL    out 0 {R_L}
CL    out 0 {C_L}
RF1   out fb {R_F1}
RF2   fb  0  {R_F2}
CF    fb  0  {C_F}

.control
set num_threads=1
ac dec 1000 0.01 1e10

* loop gain with unwrapped phase from 10 mHz
let loop_gain = -v(fb) / v(t)
let loop_mag = mag(loop_gain)
let loop_phase = cph(loop_gain) * 180 / pi
let lg0 = loop_mag[0]

* count the crossings of |T| = 1
let above = loop_mag gt 1
let points = length(above)
let changes = above[1, points - 1] - above[0, points - 2]
let crossings = mean(abs(changes)) * (points - 1)

* last crossing downwards
meas ac ugf_hz when loop_mag=1 fall=last
meas ac phase_deg find loop_phase when loop_mag=1 fall=last
let pm_deg = 180 + phase_deg

echo "lg0 = $&lg0"
echo "crossings = $&crossings"
echo "pm_deg = $&pm_deg"
.endc
.end
