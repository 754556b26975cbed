kind = "models"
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
name   = "gain"
figure = "ac.gain_db"
min    = 6
unit   = "dB"
about  = "Gain at 2.44 GHz"

[[spec]]
name    = "cmrr"
figure  = "ac.cmrr_db"
min     = 30
samples = 3
unit    = "dB"
about   = "CMRR, worst of 3 samples at each corner"

[[spec]]
name    = "ripple"
figure  = "ripple.ripple_db"
max     = -30
samples = 3
corners = ["tt"]
unit    = "dB"
about   = "Supply ripple to output, worst of 3 samples"

[[spec]]
name    = "cmrr_typical"
figure  = "ac.cmrr_db"
min     = 40
stretch = true
corners = ["tt"]
unit    = "dB"
about   = "CMRR, typical (stretch)"

[[spec]]
name   = "model_cmrr"
figure = "model.cmrr_db"
min    = 30
unit   = "dB"
about  = "CMRR predicted by the model"
