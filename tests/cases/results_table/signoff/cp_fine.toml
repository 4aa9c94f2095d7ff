# =============================================================================
# cp_fine.toml   drawn fine pump of the results table test
# =============================================================================

include = "signoff/cp_fine.limits.toml"
