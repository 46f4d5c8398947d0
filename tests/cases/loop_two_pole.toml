# ============================================================================
# loop_two_pole.toml  Two-pole limit of the loop model
# ============================================================================

# C_i, R_C1 and C_C2 of zero put z1, z2, p3 and p4 at infinity, which leaves
# T = LG0 / ((1 + s/p1) (1 + s/p2)) with p1 = 1/(R_S C_S).

gm_i = 1.0e-5
gm_S = 1.0e-6
gm_P = 1.0e-2
gm_A = 1.0e-4

R_i  = 1.0e6
R_S  = 1.5e6
R_L  = 1.5e3
R_F1 = 1.0e5
R_F2 = 3.0e5

C_i  = 0.0
C_S  = 10.0e-12
C_L  = 100.0e-12
C_A  = 0.0

C_C1 = 0.0
C_C2 = 0.0
R_C1 = 0.0
R_C2 = 0.0
