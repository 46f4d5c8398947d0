# ============================================================================
# loop_regulator_10ua.toml  Loop elements of the tt operating point at 10 uA
# ============================================================================

# Written by kensize oppoint from netlist at tt (1.8 V), load 10 uA, VOUT
#   1.2106 V, in SI units. Gains and conductances are ngspice's BSIM4 values
#   at the op. Each node capacitance is the imaginary part at 1 MHz of copies
#   of every element on the node, driven with every other net held at its op
#   voltage, so it holds the overlap and junction parts. Each resistor is a
#   copy driven at one end.
#
# Gains the model has no place for:
#   XMD1, A to ND, gm 2.5175e-06 S
#   XMUA, AD to NU, gm 1.1771e-06 S

# First stage
# gm_i = current drawn from A less that from O1 per volt at FB, both held at
#   the op, at 1 Hz (2 gm1 gm2 / (gm1 + gm2), the pair over an ideal tail,
#   gives 4.8391e-06 S)
# d_i = share of gm_i that A takes beyond one half, with the same probe,
#   because the tail's own conductance unbalances the pair
# R_i = 1 / (gm4 + gds2 + gds4), O1 is the diode of M4
# C_i = O1 node with all else held (XM2, XM4, XM6)
gm_i  = 4.84238e-06
d_i   = 0.00206467
R_i   = 281903
C_i   = 3.32574e-13

# Diode of node A
# gm_A = gm3 + gds1 + gds3, A is the diode of M3
# C_A = A node with all else held (XCC1, XM1, XM3, XM9, XMD1) less C_C1
# k_M = no mirror, O1 and A are each the diode of their own load device
gm_A  = 4.27114e-06
C_A   = 5.02882e-13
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
gm_S  = 4.37161e-06
tau_S = 1.46507e-08
tau_Z = 4.87349e-09
gm_SA = 4.473e-06
C_SA  = 1.13381e-14
R_S   = 1.28583e+07
C_S   = 4.57965e-12

# Adaptive tail
# gm_T = gmA1 gmA3 / (gmA2 + gdsA1 + gdsA2), node S through MA1 and the diode
#   MA2 into the tail MA3
# tau_T = AD node with all else held, over gmA2 + gdsA1 + gdsA2 (XMA1, XMA2,
#   XMA3, XMUA)
# d_T = set so that a tail current change pulls 0.015955 A/A out of S at 1 Hz,
#   as on a copy of both stages with S held at the op, where gm9 / gm_A and
#   gm_S R_i alone give -0.092555 A/A
gm_T  = 1.48124e-06
tau_T = 9.19869e-09
d_T   = 0.0476

# Pass device and output
# gm_P = gm of the pass device
# R_L = 1 / (gds of the pass device + gds of XML + gds of XMUZ + gds of XMOF),
#   the load an ideal current sink
# C_L = VOUT node with all else held (XPASS, 3 scdm, 10 cout, XRFB, XML, XMUC,
#   XMUZ, XMOC, XMOF) less C_C2 and C_GD
# C_GD = the pass device's gate-drain coupling from S to VOUT at 1 MHz
gm_P  = 0.000437892
R_L   = 122709
C_L   = 1.02074e-10
C_GD  = 3.08408e-13

# Inner nodes of the compensation branches
# C_X1 = X1 node with all else held (XRC1, XCC1) less its couplings to A and
#   S, zero within 0.001 of the node
# C_X2 = X2 node with all else held (XRC2, 3 scdm) less its couplings to VOUT
#   and S, zero within 0.001 of the node
C_X1  = 4.79926e-17
C_X2  = 5.12586e-15

# Divider
# R_F1 = small-signal at the op, 1 MHz
# R_F2 = small-signal at the op, 1 MHz
# C_F = FB node with all else held (XRFB, XM1) less its coupling to VOUT
R_F1  = 77558.3
R_F2  = 232689
C_F   = 5.65782e-14

# Compensation
# C_C1 = CC1 from its gate to node A at 1 MHz
# R_C1 = small-signal at the op, 1 MHz
# C_C2 = SCDM from its P side to VOUT at 1 MHz
# R_C2 = small-signal at the op, 1 MHz
C_C1  = 8.83191e-13
R_C1  = 7158.94
C_C2  = 7.51121e-12
R_C2  = 2735.95
