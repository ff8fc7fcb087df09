# a cut-down configuration for the datasheet table's tests
[library]
cells = ["ondra_colload", "ondra_bias", "ondra_amp"]
schematic = "tests/cases/datasheet/spice/{cell}.spice"

[[cell]]
name = "ondra_amp"
layout = "build/layout/ondra_amp.gds"
parasitics = "c"

[[cell]]
name = "ondra_colload"
layout = "build/layout/ondra_colload.gds"
parasitics = "c"

[[cell]]
name = "sky130_fd_sc_hd__inv_1"
schematic = ""
parasitics = "c"

[[spec]]
name = "dc_gain"
figure = "loop.dc_gain_db"
min = 60
about = "Open-loop DC gain"

[[spec]]
name = "column_clamp"
figure = "column.clamp_v"
min = 0.5
about = "Column level held by the clamp"

[[spec]]
name = "body_shift"
figure = "pwell.body_shift_v"
min = 0.1
about = "Rise of the rest level with the p-well at -0.8 V"

[[spec]]
name = "bias_hold"
figure = "bias_start.hold_err_pct"
max = 2
about = "Bias current error after VDDA is applied"

[[spec]]
name = "model_gain"
figure = "model.gain_error_pct"
max = 0.5
about = "CDS gain of the model against the transistors"

[[spec]]
name = "disturbance"
figure = "model.disturbance_gain_pct"
min = 30
stretch = true
about = "Growth of the largest disturbance"
