# ==============================================================================
# crossings_base.toml -- locked corner of the crossings report cases
# ==============================================================================
kind = "models"
kit  = "sky130"

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.62
temp    = -40
res     = "high"
cap     = "high"
