# The channel's blocks and the netlist that each is simulated from, as signoff/ondra.toml lists
# them, for the edges and crossings configurations, which cannot include the locked limits with
# their CI corners. tests/test_configurations.py holds the two lists equal.

[library]
cells = ["ondra_pixel", "ondra_colload", "ondra_clamp", "ondra_bias", "ondra_amp", "ondra_lshift", "ondra_seq"]
schematic = "spice/{cell}.spice"

[[cell]]
name = "ondra_seq"
schematic = "build/seq/ondra_seq.sp"

[[cell]]
name = "ondra_amp"
layout = "build/layout/ondra_amp.gds"
parasitics = "c"

[[cell]]
name = "ondra_bias"
layout = "build/layout/ondra_bias.gds"
parasitics = "c"

[[cell]]
name = "ondra_pixel"
layout = "build/layout/ondra_pixel.gds"
parasitics = "c"

[[cell]]
name = "ondra_colload"
layout = "build/layout/ondra_colload.gds"
parasitics = "c"

[[cell]]
name = "ondra_clamp"
layout = "build/layout/ondra_clamp.gds"
parasitics = "c"

[[cell]]
name = "ondra_lshift"
layout = "build/layout/ondra_lshift.gds"
parasitics = "c"

# Kit cells outside the sequencer, from the kit's own layouts: the az inverter in the channel, the
# lshift bench's buffers and the channel bench's clock gate.
[[cell]]
name = "sky130_fd_sc_hd__inv_1"
schematic = ""
parasitics = "c"

[[cell]]
name = "sky130_fd_sc_hd__buf_2"
schematic = ""
parasitics = "c"

[[cell]]
name = "sky130_fd_sc_hd__and2_1"
schematic = ""
parasitics = "c"
