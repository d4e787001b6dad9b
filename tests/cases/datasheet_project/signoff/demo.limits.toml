# Limits of a small configuration for the datasheet tests
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 125

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.98
temp = -40

[[spec]]
name = "rneg"
figure = "zcore.rneg_ohm"
min = 300
unit = "ohm"

[[spec]]
name = "amplitude"
figure = "osc.amp_mv"
min = 250
max = 450
unit = "mV"

[[spec]]
name = "amplitude_mismatch"
figure = "osc.amp_mv"
min = 250
max = 450
unit = "mV"
samples = 2

[[spec]]
name = "idd"
figure = "osc.idd_ua"
max = 400
unit = "uA"
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "phase_noise"
figure = "model.pn10k_dbc"
max = -120
unit = "dBc/Hz"

[[spec]]
name = "phase_noise_1k"
figure = "model.pn1k_dbc"
max = -135
unit = "dBc/Hz"
stretch = true

[[spec]]
name = "counter_bench"
figure = "counter_tb.failures"
max = 0
corners = ["tt"]
reason = "logic"
