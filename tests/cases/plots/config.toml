# a cut-down configuration for the plots' tests, the amplifier drawn and its bias not yet
[library]
cells = ["ondra_bias", "ondra_amp"]
schematic = "tests/cases/plots/{cell}.spice"

[[cell]]
name = "ondra_amp"
layout = "build/layout/ondra_amp.gds"
parasitics = "c"
