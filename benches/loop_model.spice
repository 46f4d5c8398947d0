loop_model: small-signal circuit of the LDO loop in ideal sources
* ============================================================================
* loop_model.spice  Ideal-source circuit of the loop model
* ============================================================================

* This deck checks kensize's circuit model by a second simulation. It holds
* ideal controlled sources only, so it is never part of a signed-off block.
* The element values come as .param lines inserted after the title.

* loop broken at the feedback gate, VREF at AC ground
Vtest t 0 dc 0 ac 1

* first stage: Mi1 on the mirror diode A, Mi2 on O1
Gin1   a  0 t 0 {gm_i / 2}
Gin2   o1 0 t 0 {-gm_i / 2}
Gdiode a  0 a 0 {gm_A}
Gcopy  o1 0 a 0 {gm_A}
CA     a  0 {C_A}
Ri     o1 0 {R_i}
Ci     o1 0 {C_i}

* second stage, non-inverting, onto node S
Gsecond 0 s o1 0 {gm_S}
RS      s 0 {R_S}
CS      s 0 {C_S}

* compensation branches
RC1 s  x1 {R_C1}
CC1 x1 a  {C_C1}
RC2 s  x2 {R_C2}
CC2 x2 out {C_C2}

* pass device, load and divider
Gpass out 0 s 0 {gm_P}
RL    out 0 {R_L}
CL    out 0 {C_L}
RF1   out fb {R_F1}
RF2   fb  0  {R_F2}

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
