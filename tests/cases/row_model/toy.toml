include = "signoff/botrell.limits.toml"

[library]
cells = ["brl_bitcell", "brl_strap"]
layout = "build/gds/{cell}.gds"
schematic = "cells/{cell}.spice"
lef = ["lef/{cell}.lef", "lef/brl_site.lef"]
tap = "brl_strap"

[[cell]]
name = "brl_bitcell"
row = true
joined = ["VDDC", "VSS"]

[[cell]]
name = "brl_strap"
row = true
joined = ["VDDC", "VSS"]
