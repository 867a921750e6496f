# =============================================================================
# crossings.toml  Crossing corners behind the crossing table tests
# =============================================================================
include = "limits.toml"

[[corner]]
name    = "hot"
process = "ff"
vdd     = 1.08
temp    = 85
res     = "bcs"
cap     = "bcs"

[[corner]]
name    = "cold"
process = "sf"
vdd     = 1.08
temp    = -20
