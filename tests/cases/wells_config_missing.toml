# ============================================================================
# wells_config_missing.toml  Regulator bench whose deck is not there
# ============================================================================

[[bench]]
name = "loop_gone"
deck = "tests/cases/none.spice"
cell = "ldo"
