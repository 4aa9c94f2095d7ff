# =============================================================================
# grifo.limits.toml   rows of the results table test
# =============================================================================

kind = "models"
kit  = "sky130"

[[corner]]
name = "tt"

[[corner]]
name = "ss"

[[corner]]
name = "ff"

# max only, min only and both bounds, each with one corner missed
[[spec]]
name   = "range_low"
figure = "vco.fmin_mhz"
max    = 500
unit   = "MHz"
about  = "Lowest frequency of the lowest band"

[[spec]]
name   = "range_high"
figure = "vco.fmax_mhz"
min    = 1000
unit   = "MHz"
about  = "Highest frequency of the highest band"

[[spec]]
name   = "refbuf_duty"
figure = "refbuf.duty_pct"
min    = 40
max    = 60
unit   = "%"
about  = "Reference buffer duty cycle"

# worst of samples
[[spec]]
name    = "pump_linearity"
figure  = "cp.gain_dev_3ns_pct"
max     = 3
samples = 3
corners = ["tt", "ss"]
unit    = "%"
about   = "Fine-pump dI/dphi deviation with mismatch"

[[spec]]
name    = "pump_margin"
figure  = "pump.margin_pct"
min     = 10
samples = 3
corners = ["tt", "ss"]
unit    = "%"
about   = "Pump margin with mismatch"

[[spec]]
name    = "outbuf_duty"
figure  = "outbuf.duty_pct"
min     = 40
max     = 60
samples = 3
corners = ["tt", "ss"]
unit    = "%"
about   = "Output duty cycle with mismatch"

[[spec]]
name    = "pump_match"
figure  = "cp.fine_shift_mv"
max     = 100
samples = 2
unit    = "mV"
about   = "Fine node shift with mismatch, typical only"

# one row of each source
[[spec]]
name    = "jitter_fractional"
figure  = "model.jitter_frac_ps"
max     = 50
stretch = true
unit    = "ps rms"
about   = "Integrated jitter, fractional mode, estimate"

[[spec]]
name    = "lock_typical_ppm"
figure  = "loop.lock_ppm"
max     = 100
corners = ["tt"]
unit    = "ppm"
about   = "Frequency error in lock, typical"

[[spec]]
name    = "lock_count"
figure  = "loop.count_errors"
max     = 0
corners = ["tt"]
unit    = "cycles"
about   = "Wrong divider counts, ten transistor cycles"

[[spec]]
name    = "logic_bench"
figure  = "logic.failures"
max     = 0
corners = ["tt"]
unit    = "cases"
about   = "Failed cases of the logic bench"

[[spec]]
name    = "power_logic"
figure  = "flow.power_mw"
max     = 14
corners = ["tt"]
unit    = "mW"
about   = "Logic power, flow report"
