# =============================================================================
# pfd.limits.toml   drawn PFD row of the results table test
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
name   = "pfd_reset"
figure = "pfd.reset_ps"
min    = 150
max    = 700
unit   = "ps"
about  = "PFD reset pulse width, extracted layout"
