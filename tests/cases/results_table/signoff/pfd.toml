# =============================================================================
# pfd.toml   drawn PFD of the results table test
# =============================================================================

include = "signoff/pfd.limits.toml"
