# ============================================================================
# loop_regulator_10ma.toml  Loop elements of the tt operating point at 10 mA
# ============================================================================

# Written by kensize oppoint from netlist at tt (1.8 V), load 10 mA, VOUT
#   1.1994 V, in SI units. Gains and conductances are ngspice's BSIM4 values
#   at the op. Each node capacitance is the imaginary part at 1 MHz of copies
#   of every element on the node, driven with every other net held at its op
#   voltage, so it holds the overlap and junction parts. Each resistor is a
#   copy driven at one end.
#
# Gains the model has no place for:
#   XMD1, A to ND, gm 9.5685e-07 S
#   XMUA, AD to NU, gm 3.7402e-06 S

# First stage
# gm_i = current drawn from A less that from O1 per volt at FB, both held at
#   the op, at 1 Hz (2 gm1 gm2 / (gm1 + gm2), the pair over an ideal tail,
#   gives 0.0001926 S)
# d_i = share of gm_i that A takes beyond one half, with the same probe,
#   because the tail's own conductance unbalances the pair
# R_i = 1 / (gm4 + gds2 + gds4), O1 is the diode of M4
# C_i = O1 node with all else held (XM2, XM4, XM6)
gm_i  = 0.000192044
d_i   = 0.0601765
R_i   = 7754.2
C_i   = 5.19728e-13

# Diode of node A
# gm_A = gm3 + gds1 + gds3, A is the diode of M3
# C_A = A node with all else held (XCC1, XM1, XM3, XM9, XMD1) less C_C1
# k_M = no mirror, O1 and A are each the diode of their own load device
gm_A  = 0.000128329
C_A   = 8.76633e-13
k_M   = 0

# Second stage
# gm_S = gm6 gm8 / (gm7 + gds6 + gds7), from O1 through M6 and the mirror M7,
#   M8
# tau_S = D7 node with all else held, over gm7 + gds6 + gds7 (XM6, XM7, XM8)
# tau_Z = drain charge over gm of M6 from O1 into D7 and of M8 from D7 into S,
#   each with its drain held
# gm_SA = gm9, from node A into S
# C_SA = current into S held, per unit of s V_A, with A driven (M9's drain
#   charge)
# R_S = 1 / (gds of XM8 + gds of XM9 + gds of XMUO + gds of XMOO), every
#   device that drains into S
# C_S = S node with all else held (XPASS, XRC1, XRC2, XM8, XM9, XMA1, XMUO,
#   XMOO) less the pass device's C_gd
gm_S  = 0.000127568
tau_S = 7.81416e-10
tau_Z = 7.67167e-10
gm_SA = 0.000129329
C_SA  = 7.96834e-14
R_S   = 674664
C_S   = 8.38203e-12

# Adaptive tail
# gm_T = gmA1 gmA3 / (gmA2 + gdsA1 + gdsA2), node S through MA1 and the diode
#   MA2 into the tail MA3
# tau_T = AD node with all else held, over gmA2 + gdsA1 + gdsA2 (XMA1, XMA2,
#   XMA3, XMUA)
# d_T = set so that a tail current change pulls 0.0058923 A/A out of S at 1
#   Hz, as on a copy of both stages with S held at the op, where gm9 / gm_A
#   and gm_S R_i alone give 0.0093044 A/A
gm_T  = 0.000183198
tau_T = 1.52634e-10
d_T   = -0.0017086

# Pass device and output
# gm_P = gm of the pass device
# R_L = 1 / (gds of the pass device + gds of XML + gds of XMUZ + gds of XMOF),
#   the load an ideal current sink
# C_L = VOUT node with all else held (XPASS, 3 scdm, 10 cout, XRFB, XML, XMUC,
#   XMUZ, XMOC, XMOF) less C_C2 and C_GD
# C_GD = the pass device's gate-drain coupling from S to VOUT at 1 MHz
gm_P  = 0.110338
R_L   = 465.092
C_L   = 1.02011e-10
C_GD  = 2.88057e-13

# Inner nodes of the compensation branches
# C_X1 = X1 node with all else held (XRC1, XCC1) less its couplings to A and
#   S, zero within 0.001 of the node
# C_X2 = X2 node with all else held (XRC2, 3 scdm) less its couplings to VOUT
#   and S, zero within 0.001 of the node
C_X1  = 4.79926e-17
C_X2  = 5.06092e-15

# Divider
# R_F1 = small-signal at the op, 1 MHz
# R_F2 = small-signal at the op, 1 MHz
# C_F = FB node with all else held (XRFB, XM1) less its coupling to VOUT
R_F1  = 77558.7
R_F2  = 232689
C_F   = 7.0096e-14

# Compensation
# C_C1 = CC1 from its gate to node A at 1 MHz
# R_C1 = small-signal at the op, 1 MHz
# C_C2 = SCDM from its P side to VOUT at 1 MHz
# R_C2 = small-signal at the op, 1 MHz
C_C1  = 8.1765e-13
R_C1  = 7160.34
C_C2  = 7.40887e-12
R_C2  = 2736.46
