include = "signoff/demo_block.limits.toml"

[library]
cells = ["xosc_core"]
layout = "build/layout/{cell}.gds"
schematic = "cells/{cell}.sp"

[[bench]]
name = "zcore"
deck = "benches/zcore.sp"
