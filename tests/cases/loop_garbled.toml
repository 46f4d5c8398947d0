# ============================================================================
# loop_garbled.toml  Loop values with a broken TOML line
# ============================================================================

gm_i = 1.0e-5
gm_S = = 1.0e-6
