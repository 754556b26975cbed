include = "signoff/wesplit.limits.toml"

[library]
cells     = ["wesplit_input", "wesplit_core", "wesplit_bias", "wesplit_coil"]
schematic = "spice/{cell}.spice"

[[cell]]
name   = "wesplit_core"
layout = "build/gds/wesplit_core.gds"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[bench]]
name    = "model"
command = ".venv/bin/python -m wesplit.model"

[[spec]]
name    = "cmrr_coil"
figure  = "ac.cmrr_db"
min     = 30
samples = 2
corners = ["tt"]
at      = {c_wind = [0.9, 1.1]}
unit    = "dB"
about   = "CMRR with the coils' capacitance 10% low and high"
