kind = "analog"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.62
temp    = -40

[[corner]]
name    = "ff_hot"
process = "ff"
vdd     = 1.98
temp    = 85

[[spec]]
name   = "core_cmrr"
figure = "ac.cmrr_db"
min    = 30
unit   = "dB"
about  = "CMRR with the extracted core"
