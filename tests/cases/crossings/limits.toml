# =============================================================================
# limits.toml  Corners and rows behind the crossing table tests
# =============================================================================
kind = "models"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 27

[[spec]]
name    = "function"
figure  = "settle.closed_gain"
min     = 1.98
max     = 2.01
unit    = "V/V"
about   = "gain of the stage"
at      = {fast = [0, 1]}

[[spec]]
name    = "saturation_tt"
figure  = "gain.sat_margin_mv"
min     = 50
unit    = "mV"
about   = "least margin"
corners = ["tt"]
reason  = "typical only"
at      = {fast = [0, 1]}

[[spec]]
name   = "dc_gain"
figure = "gain.gain_db"
min    = 60
unit   = "dB"
about  = "differential DC gain"
at     = {fast = [0, 1]}

[[spec]]
name      = "mismatch_yield"
figure    = "gain.yield_56db"
min       = 0.95
samples   = 40
statistic = "mean"
unit      = ""
about     = "share of samples"
at        = {fast = [0, 1]}

[[spec]]
name    = "gain_typical"
figure  = "gain.gain_db"
min     = 66
unit    = "dB"
about   = "differential DC gain at typical"
stretch = true
at      = {fast = [0, 1]}

[[spec]]
name   = "loop_margin"
figure = "loop.dm_pm_deg"
min    = 60
unit   = "deg"
about  = "loop phase margin"
