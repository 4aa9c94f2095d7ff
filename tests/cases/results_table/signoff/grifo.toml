# =============================================================================
# grifo.toml   configuration of the results table test
# =============================================================================

include = "signoff/grifo.limits.toml"

[[spec]]
name    = "icp_rb_cold"
figure  = "pump.icp_rb_mv"
min     = 882
max     = 1638
corners = ["ss"]
at      = {temp = -40}
unit    = "mV"
about   = "As icp_rb, slow and cold"
