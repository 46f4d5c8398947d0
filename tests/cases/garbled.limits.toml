# ============================================================================
# garbled.limits.toml  Specification that TOML cannot read
# ============================================================================

[[corner]]
name    = "tt"
process = "tt
vdd     = 1.8
