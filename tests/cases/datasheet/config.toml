# a cut-down configuration for the datasheet table's tests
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
