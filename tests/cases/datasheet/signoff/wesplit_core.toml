include = "signoff/wesplit_core.limits.toml"

[library]
cells  = ["wesplit_core"]
layout = "build/gds/{cell}.gds"
