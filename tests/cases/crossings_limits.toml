# ==============================================================================
# crossings_limits.toml -- rows of the crossings report cases
# ==============================================================================
kind = "models"
kit  = "sky130"

[[spec]]
name   = "gain_dc"
figure = "ac.gain_db"
min    = 74
unit   = "dB"

[[spec]]
name   = "pm_diff"
figure = "ac.pm_deg"
min    = 55
unit   = "deg"

[[spec]]
name    = "pm_stretch"
figure  = "ac.pm_deg"
min     = 80
unit    = "deg"
stretch = true

[[spec]]
name   = "startup"
figure = "startup.t_start_us"
max    = 5
unit   = "us"

[[spec]]
name   = "cal_time"
figure = "cal.t_cal_us"
max    = 50
unit   = "us"

[[spec]]
name    = "cal_residual"
figure  = "cal.vos_residual_mv"
min     = -1
max     = 1
unit    = "mV"
samples = 10

[[spec]]
name   = "noise"
figure = "noise.vn_1mhz_nv"
max    = 30
