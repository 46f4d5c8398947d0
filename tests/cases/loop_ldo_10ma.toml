# ============================================================================
# loop_ldo_10ma.toml  Illustrative loop values at 10 mA load
# ============================================================================

# These values are illustrative, chosen to be plausible for SKY130 at 10 mA.
# They are not taken from an operating point of the regulator.

# First stage, 10 uA tail
gm_i = 100.0e-6
R_i  = 300.0e3
C_i  = 50.0e-15

# Mirror diode, node A
gm_A = 100.0e-6
C_A  = 100.0e-15

# Second stage, node S
gm_S = 50.0e-6
R_S  = 400.0e3
C_S  = 8.0e-12

# Pass device and output
gm_P = 0.15
R_L  = 600.0
C_L  = 100.0e-12

# Divider, 1.2 V from 0.9 V
R_F1 = 100.0e3
R_F2 = 300.0e3

# Compensation
C_C1 = 2.0e-12
R_C1 = 200.0e3
C_C2 = 4.0e-12
R_C2 = 20.0e3
