# ---------------------------------------------------------------------------
# limits.toml   Corners and rows of the datasheet test case
# ---------------------------------------------------------------------------

kind = "models"
kit  = "sky130"

[[corner]]
name    = "typical"
process = "tt"
vdd     = 1.80
temp    = 27

[[corner]]
name    = "slow"
process = "ss"
vdd     = 1.71
temp    = 125

[[corner]]
name    = "fast"
process = "ff"
vdd     = 1.89
temp    = -40

[[spec]]
name   = "vco_fmin"
figure = "vco.fmin_ghz"
max    = 3.90
unit   = "GHz"
about  = "Lowest frequency (transistors)"

[[spec]]
name   = "vco_fmax"
figure = "vco.fmax_ghz"
min    = 4.10
unit   = "GHz"
about  = "Highest frequency (transistors)"

[[spec]]
name    = "jitter"
figure  = "model.jitter_ps"
max     = 1.5
unit    = "ps"
corners = ["slow"]
reason  = "stated at the slow corner"
about   = "Integrated jitter, estimate (model)"

[[spec]]
name   = "lock_time"
figure = "model.lock_time_us"
max    = 20
unit   = "us"
about  = "Cold start to lock (model)"

[[spec]]
name    = "quadrature"
figure  = "quadrature.error_deg"
max     = 3
unit    = "deg"
samples = 2
about   = "Worst pair of the four phases over the mismatch run"
