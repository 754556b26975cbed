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
