# ============================================================================
# loop_sky130_10ua.toml  SKY130 loop element set at 10 uA
# ============================================================================

# Device figures are from tests/cases/loop_sky130_devices.spice at tt
# (1.8 V, 27 C), checked by tests/test_loop.py. The load is an ideal current
# sink, so R_L is the r_ds of the pass device alone. C_S, C_i and C_A add an
# allowance for drains and wiring to the gate capacitances of the deck.

# First stage, nfet 10/1 at 5 uA a side; R_i = 1 / (gds_in + gds_mirror)
gm_i = 100.07e-6
R_i  = 1.4075e6
C_i  = 49.663e-15

# Mirror pfet 20/1; C_A = 2 cgg_mirror + 20 fF
gm_A = 76.388e-6
C_A  = 199.19e-15

# Second stage nfet 10/0.5 with a pfet 20/1 load at 20 uA; C_S = cgg_pass + 100 fF
gm_S = 338.56e-6
R_S  = 310.10e3
C_S  = 2.3239e-12

# Pass device 2320/0.35 at 10 uA, VSD = 0.6 V
gm_P = 200.50e-6
R_L  = 289.78e3
C_L  = 100.0e-12

# Divider, 1.2 V from 0.9 V at 5 uA
R_F1 = 60.0e3
R_F2 = 180.0e3

# Compensation
C_C1 = 1.0e-12
R_C1 = 200.0e3
C_C2 = 2.0e-12
R_C2 = 20.0e3
