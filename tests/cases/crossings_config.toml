# ==============================================================================
# crossings_config.toml -- crossing corners of the report cases
# ==============================================================================
include = "tests/cases/crossings_base.toml"

[[corner]]
name    = "ff_hot_low"
process = "ff"
vdd     = 1.62
temp    = 105
res     = "low"
cap     = "low"
