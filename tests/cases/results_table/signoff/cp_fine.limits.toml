# =============================================================================
# cp_fine.limits.toml   drawn fine pump row of the results table test
# =============================================================================

kind = "analog"
kit  = "sky130"

[[corner]]
name = "tt"

[[corner]]
name = "ss"

[[corner]]
name = "ff"

[[spec]]
name   = "pump_curvature"
figure = "cp.beta_abs_per_rad"
max    = 0.01
unit   = "1/rad"
about  = "Fine pump curvature, extracted layout"
