include = "signoff/demo.limits.toml"

[library]
cells = ["xosc_core", "xosc_reg", "xosc_cmp"]
schematic = "cells/{cell}.sp"

[[cell]]
name = "xosc_core"
layout = "build/layout/{cell}.gds"
extracted = "build/merged/{cell}.spice"

[[bench]]
name = "zcore"
deck = "benches/zcore.sp"

[[bench]]
name = "osc"
command = "python3 -m xosc.osc"
cell = ["xosc_core", "xosc_cmp", "sky130_fd_sc_hd__inv_4"]

[[bench]]
name = "reg_start"
deck = "benches/reg_start.sp"

[[bench]]
name = "model"
command = "python3 -m xosc.model"

[[bench]]
name = "counter_tb"
command = "python3 -m xosc.counter_tb"
no_corners = "logic"

[[spec]]
name = "reg_start"
figure = "reg_start.t_start_us"
max = 50
unit = "us"
at = {tramp = ["1u", "100u"]}
