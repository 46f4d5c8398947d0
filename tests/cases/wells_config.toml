# ============================================================================
# wells_config.toml  Regulator benches with and without the junction include
# ============================================================================

[[bench]]
name = "loop_good"
deck = "tests/cases/wells_included.spice"
cell = "ldo"

[[bench]]
name = "loop_bare"
deck = "tests/cases/wells_bare.spice"
cell = "ldo"

[[bench]]
name = "loop_commented"
deck = "tests/cases/wells_commented.spice"
cell = "ldo"

[[bench]]
name = "loop_twice"
deck = "tests/cases/wells_twice.spice"
cell = "ldo"

[[bench]]
name = "scdm_cell"
deck = "tests/cases/wells_bare.spice"
cell = "scdm"
