# ONDRA

ONDRA is a column readout channel for a SKY130 image sensor. A 3T pixel drives a
column line with a cascoded current-sink load, and a capacitive CDS amplifier with a
gain of 4 (Cin = 1 pF, Cf = 250 fF, 2 pF column-ADC load) reads the reset and signal
levels. The amplifier's input nMOS sits in its own deep n-well, and its p-well is held
at -0.8 V against the substrate through 1 kOhm. This reverse body bias weakens the path
from substrate noise into the signal. A beta-multiplier bias, three level shifters and
a row sequencer synthesised to sky130_fd_sc_hd cells complete the channel.

```
 VDDPIX 3.0-3.6 V                               VDDA 1.62-1.98 V
    |                                               |
 +-------+ COL   +-----+  IN  +--------------------------+  OUT
 | pixel |--+----|clamp|  +---| ondra_amp                |---+--> column ADC (2 pF)
 |  3T   |  |    +-----+  |   |  Cin 4 x 250 fF, Cf 250 fF|   |
 +-------+  |             |   |  M1 in DNW, PW at -0.8 V  |   |
  PD  ^ ^   +-------------+   |  AZ switch (AZH)         |   |
      | |   |                 +--------------------------+   |
      | | +---------+             ^     ^  VBP VCP IBN
      | | | colload |<- VBNC VCNC |     |
      | | +---------+      +------------+    PW <- 1 kOhm <- VNEG
 RST_N RS_N      AZH       | ondra_bias |
      ^  ^        ^        +------------+
   +---------------------+
   | ondra_lshift x 3    |<-- rs, rst, az (1.8 V)
   +---------------------+
              ^
        +-----------+ <-- clk (5 MHz), rst_n, start, hold
        | ondra_seq | --> shr, shs, busy (to the ADC)
        +-----------+
```

## Blocks

| Block | Schematic | Layout | Size (outer box of the GDS) | Ports |
|---|---|---|---|---|
| ondra_pixel | spice/ondra_pixel.spice | layout/ondra_pixel.tcl | 12.4 x 10.5 um | VDDPIX RST_N RS_N PD COL VSS |
| ondra_colload | spice/ondra_colload.spice | layout/ondra_colload.tcl | 22.4 x 8.9 um | COL VBNC VCNC VSS |
| ondra_clamp | spice/ondra_clamp.spice | layout/ondra_clamp.tcl | 4.8 x 13.6 um | COL VDDA VDDPIX VSS |
| ondra_bias | spice/ondra_bias.spice | layout/ondra_bias.tcl | 120.4 x 92.9 um | VDDA VSS VBP VCP IBN VBNC VCNC |
| ondra_amp | spice/ondra_amp.spice | layout/ondra_amp.tcl | 101.4 x 33.9 um | IN OUT AZH VBP VCP IBN PW VDDA VSS |
| ondra_lshift | spice/ondra_lshift.spice | layout/ondra_lshift.tcl | 62.0 x 39.5 um | IN OUT OUT_N VDDA VDDPIX VSS |
| ondra_seq | rtl/ondra_seq.sv | routed by the kit's OpenROAD flow | | clk rst_n start hold rs rst az shr shs busy |
| ondra_channel | spice/ondra_channel.spice | | | wires the blocks; included by the benches |

The sequencer reads one row in 5.0 us from a start pulse. While `hold` is high at
2.6 us the row waits after SHR with AZ open, which lets the pixel integrate an
exposure before SHS.

## Results

The first table is the sign-off run of signoff/ondra.toml on commit b795669, at the tt,
slow_cold and fast_hot corners. It ended with SIGNOFF PASS, with every row met and the three
planted faults caught. `scripts/datasheet_table.py` wrote the tables below from the runs'
tables and added the Source column.

Every analog block (pixel, column load, clamp, bias, amplifier and level shifters) is
simulated from its extracted layout with its wiring capacitance, and so are the kit cells
outside the sequencer (the az inverter in the channel, the lshift bench's buffers and the
channel bench's clock gate), which take the kit's own layouts. The sequencer is the one
block that runs as a netlist of kit cells: the channel and ramp benches hold it on
transistors, so their rows read "on the schematic" in signoff's own table, and their
Source names ondra_seq. Every other row reads "met" in signoff's table. The model rows come
from the model bench, which runs the model's block decks and transistor reads on the
extracted blocks. The logic rows come from Icarus and from the routed sequencer.

| Row | What | Limit | Worst | Unit | Where | Status | Source |
|---|---|---|---|---|---|---|---|
| function_tt | Whole channel reads a pixel, CDS gain at the typical corner | at least 3.92, at most 4.08 | 3.9907 | V/V | tt | met | extracted layouts, with ondra_seq as netlists |
| cds_gain | CDS gain for pixel swings up to 80 mV, whole channel | at least 3.92, at most 4.08 | 3.988 | V/V | fast_hot | met | extracted layouts, with ondra_seq as netlists |
| settling | Output within 0.1% of its final value, from the start of the amplify phase | at most 2 | 1.6431 | us | slow_cold | met | extracted layouts, with ondra_seq as netlists |
| power | Power from both supplies, averaged over a row | at most 170 | 95.883 | uW | tt | met | extracted layouts, with ondra_seq as netlists |
| dc_gain | Open-loop DC gain at the reset operating point, p-well at -0.8 V | at least 60 | 75.168 | dB | fast_hot | met | extracted layouts |
| stability | Phase margin in the reset and in the amplify configuration | at least 60 | 77.633 | deg | fast_hot | met | extracted layouts |
| pwell_rejection | P-well-to-output transfer at 1 kHz in the amplify phase, below that with the p-well at ground | at least 2 | 2.4077 | dB | fast_hot | met | extracted layouts |
| read_noise | Input-referred read noise after CDS, rms, excluding photodiode reset noise, estimate from .noise | at most 300 | 176.81 | uV | fast_hot temp=125 | met | extracted layouts |
| offset_sigma | Input-referred offset after CDS, untrimmed, sigma | at most 1.5 | 0.0046449 | mV | tt, sigma of 30 samples | met | extracted layouts |
| startup | Bias within 2% of its final value, from VDDA reaching 90% of its final value | at most 10 | 1.3885 | us | slow_cold | met | extracted layouts, with ondra_seq as netlists |
| ramp_stability | Output peak-to-peak in a quiet microsecond after the supply ramp, reset and amplify configuration | at most 1 | 0.24825 | mV | tt | met | extracted layouts, with ondra_seq as netlists |
| model_gain | CDS gain of the model against the transistors at the same corner | at most 0.5 | 0.10481 | % | fast_hot | met | model, on the extracted blocks |
| disturbance | Growth with the reverse bias of the largest 1 us decaying-sine p-well disturbance within a fixed input-referred error | at least 30 | 31.524 | % | fast_hot | met (stretch) | model, on the extracted blocks |
| logic_bench | Self-checking sequencer testbench, failed checks | at most 0 | 0 |  | tt | met | RTL in Icarus |
| logic_reset | Sequencer outputs unknown after reset, in Icarus | at most 0 | 0 |  | tt | met | RTL in Icarus |
| logic_setup | Setup slack of the routed sequencer at the slow and fast corners, 5% derate | at least 0 | 175.84 | ns | tt | met | routed layout of the sequencer |
| logic_hold | Hold slack of the routed sequencer at the slow and fast corners, 5% derate | at least 0 | 0.15859 | ns | tt | met | routed layout of the sequencer |
| logic_route | Violations after detailed routing of the sequencer | at most 0 | 0 |  | tt | met | routed layout of the sequencer |
| gate_stress_read | Gate-to-body voltage of M1 over every read, the over-range read included | at most 1.98 | 1.7709 | V | slow_cold | met | extracted layouts, with ondra_seq as netlists |
| gate_floor | Lowest gate voltage of M1, over-range read with the photodiode driven to ground | at least -0.3 | 0.30004 | V | tt | met | extracted layouts, with ondra_seq as netlists |
| column_reset | Column level after reset, above the 0.55 V that the cascoded load needs plus an 80 mV read | at least 0.7 | 1.5372 | V | slow_cold | met | extracted layouts, with ondra_seq as netlists |
| gate_stress_ramp | Gate-to-body voltage of M1 through both supply ramps | at most 1.98 | 1.7639 | V | slow_cold | met | extracted layouts, with ondra_seq as netlists |
| top_gain | Open-loop gain with the output at the top of an 80 mV read | at least 57 | 73.524 | dB | slow_cold | met | extracted layouts |
| exposure_gain | CDS gain of a 50 us exposure of steady light, the row held after SHR | at least 3.92, at most 4.08 | 4.0136 | V/V | fast_hot | met | extracted layouts |
| lshift_toggle | Input edges after which a level shifter failed to switch, all three shifters both ways | at most 0 | 0 |  | tt vddpix=3.0 | met | extracted layouts |
| lshift_powerup | Every shifter powers up with OUT_N high, RS and RST off and AZ closed | at least 1 | 1 |  | tt vddpix=3.0 | met | extracted layouts |
| lshift_rise | Slowest allowed OUT_N rising edge, AZ closing softly | at least 200 | 265.39 | ns | fast_hot vddpix=3.6 | met | extracted layouts |
| lshift_fall | OUT_N falling edge, RS turning on slowly | at least 100 | 134.87 | ns | fast_hot vddpix=3.6 | met | extracted layouts |
| bias_hold | Bias current error 20 us after VDDA is applied steady with the bias forced into its zero-current state | at most 2 | 0.0018462 | % | slow_cold | met | extracted layouts |
| bias_slow_ramp | Bias current error 1 ms after a 10 ms VDDA ramp | at most 2 | 0.0004089 | % | slow_cold | met | extracted layouts |
| column_load_margin | Lowest column level of a normal read above the level where the column load loses 1 % of its current | at least 0.3 | 1.2179 | V | slow_cold | met | extracted layouts |
| column_clamp | Column level held by the clamp with the photodiode driven to ground | at least 0.5 | 0.60476 | V | slow_cold | met | extracted layouts |
| clamp_leak | Clamp current during a normal read, 0.5 % of the column current | at most 20 | 0.41217 | nA | fast_hot | met | extracted layouts |
| az_kick | Output step when AZ opens, rest level to SHR, the share of the gain-error budget | at most 5 | 4.3687 | mV | fast_hot | met | extracted layouts, with ondra_seq as netlists |
| body_shift | Rise of the amplifier's rest level with the p-well at -0.8 V against 0 V, the threshold shift of M1 | at least 0.1 | 0.15606 | V | slow_cold | met | extracted layouts |
| mismatch_gain | CDS gain of reads near 10 and 80 mV on the amplifier with its bias, every mismatch sample | at least 3.92, at most 4.08 | 3.9882 | V/V | tt sample 21 | met | extracted layouts |
| mismatch_gain_sigma | Sample sigma of the CDS gain of the 80 mV read, a third of the 2 % band | at most 0.0267 | 0.0018355 | V/V | tt, sigma of 30 samples | met | extracted layouts |
| model_cds_gain | The model's own CDS gain, Cin and Cf from the netlist's MIM units and the extracted wiring, worst of reads near 10, 40 and 80 mV | at least 3.92, at most 4.08 | 3.9894 | V/V | fast_hot | met | model, on the extracted blocks |

The rows startup, ramp_stability and gate_stress_ramp come from the ramp bench, which
ramps each supply from 0 V in 10 us, in either order.

The read and loop benches at the two crossings of the specification's ranges that bind,
signoff/ondra_edges.toml on commit b795669 (SIGNOFF PASS): ss transistors at 125 C and
1.62 V with low-resistance poly, where the top of a read has the least headroom, at both
pixel rails, and ff transistors at 125 C and 1.98 V with high-resistance poly, where gm1 is
lowest:

| Row | What | Limit | Worst | Unit | Where | Status | Source |
|---|---|---|---|---|---|---|---|
| small_read_gain | CDS gain of the 10 mV read, amplifier with its bias | at least 3.92, at most 4.08 | 4.0267 | V/V | ff_hot_1v98_rchigh_pix3v6 | met | extracted layouts |
| large_read_gain | CDS gain of the 80 mV read, amplifier with its bias | at least 3.92, at most 4.08 | 3.9874 | V/V | ss_hot_1v62_rclow_pix3v0 | met | extracted layouts |
| settling | Output within 0.1% of its final value after the 80 mV read, from the start of the amplify phase | at most 2 | 1.5621 | us | ff_hot_1v98_rchigh_pix3v6 | met | extracted layouts |
| top_gain | Open-loop gain with the output at the top of an 80 mV read | at least 57 | 63.229 | dB | ss_hot_1v62_rclow_pix3v0 | met | extracted layouts |
| dc_gain | Open-loop DC gain at the reset operating point, p-well at -0.8 V | at least 60 | 73.562 | dB | ss_hot_1v62_rclow_pix3v0 | met | extracted layouts |

Each drawn block alone, with zero DRC errors in KLayout and Magic, an LVS match in netgen
and its own row on its extraction: signoff/ondra_amp.toml on commit 1416173 (its loop deck
runs with the drawn bias) and the five other block configurations on commit b795669, each
ended with SIGNOFF PASS.

| Row | What | Limit | Worst | Unit | Where | Status | Source |
|---|---|---|---|---|---|---|---|
| amp_dc_gain | Open-loop DC gain of the drawn amplifier at the reset operating point, p-well at -0.8 V | at least 60 | 75.168 | dB | fast_hot | met | extracted layouts |
| amp_current | Current of a copy of the amplifier's load on VBP and VCP, its drain held at the 0.85 V rest level, after a start from a 10 us VDDA ramp | at least 8, at most 25 | 8.6318 | uA | slow_cold | met | extracted layouts |
| pixel_reset | Column level 1 us after reset, above the 0.55 V that the cascoded load needs plus an 80 mV read | at least 0.7 | 1.5341 | V | slow_cold | met | extracted layouts |
| load_current | Column load current with COL held at 0.7 V, gates from a copy of the bias's references | at least 3.88, at most 4.12 | 3.9973 | uA | slow_cold | met | extracted layouts |
| clamp_level | Column level held by the clamp with the photodiode driven to ground | at least 0.5 | 0.59735 | V | slow_cold | met | extracted layouts |
| lshift_edge_rise | OUT_N rising edge of the drawn shifter, 10 to 90 %, AZ closing softly, the lesser of a row line and the AZ gate | at least 200 | 265.4 | ns | fast_hot vddpix=3.6 | met | extracted layouts |
| lshift_edge_fall | OUT_N falling edge of the drawn shifter, 10 to 90 %, RS turning on slowly, the lesser of a row line and the AZ gate | at least 100 | 134.87 | ns | fast_hot vddpix=3.6 | met | extracted layouts |

The load_current row feeds the copy of the reference stack from an ideal 4 uA source. In
the channel the column current is the bias's, and it follows the constant-gm core with
process, poly resistance and temperature, because the core sets gm and not current.

At every crossing of the specification's ranges every row is met (doc/crossings.rst,
`make crossings` on commit e400aee, whose circuits are those of b795669): the CDS gain reads
3.970 and top_gain 63.2 dB at ss, 125 C, 1.62 V with low-resistance poly, and settling
1.863 us at ff, 125 C, 1.98 V with high-resistance poly.

## Getting started

The channel needs ngspice, Yosys (with read_slang), Icarus Verilog, Magic, netgen,
KLayout, OpenROAD with its flow scripts under `$FLOW_HOME`, Python 3 with NumPy, pytest
and Matplotlib, the SKY130 PDK under `$PDK_ROOT`, and the sign-off command `signoff`,
which judges every figure against the locked limits. Only a run whose last line is
SIGNOFF PASS is signed off.

On a fresh machine, from the top of the checkout, this builds the sequencer and runs
the whole channel at the typical corner, printing its reads:

    make channel

This runs the tests of the project's own measurement code:

    make test

Every analog block is drawn by one Magic script, layout/BLOCK.tcl, which places the
kit's device generators and types out the wires with the shapes and contacts of
layout/common/shapes.tcl. This writes build/layout/BLOCK.mag and
.gds for each block and prints the drawn sizes and the amplifier's well areas, and
`make layout-png` redraws the pictures doc/BLOCK_layout.png from the GDS:

    make layout

The sign-off has eight configurations. signoff/ondra.toml runs every bench of the
channel at the tt, slow_cold and fast_hot corners, with every analog block simulated
from its extracted layout (its [[cell]] keys name each block's netlist, and
signoff/ondra_cells.inc repeats them for ondra_edges and the crossings).
signoff/ondra_edges.toml runs the read and loop benches at the two crossings of the specification's ranges that
bind (headroom and settling). Each drawn block has its own configuration of kind analog,
signoff/BLOCK.toml, with DRC in KLayout and Magic, LVS in netgen and one row on its
extraction. `make signoff` runs them all, and CI runs `.ci/run`, which prints each
configuration's time. Rows not met yet and parts not built yet are listed, with their
figures and reasons, in `signoff/pending`.

Every block's shortest bench at the crossings of the specification's ranges (slow
transistors with fast passives and the other way round, both temperatures, both pixel
rails) runs outside CI, in about half an hour on 8 cores:

    make crossings

Its record is doc/crossings.rst.

The model's long records (the CDS transfer over 0 to 80 mV with its linearity, and the
p-well disturbance against its amplitude) come from the model bench at the three
sign-off corners, in about a minute:

    make model-records

The datasheet's plots come from simulations of the channel's extracted blocks, in
about a minute:

    make plots

## Documents

- doc/datasheet.rst is the channel's datasheet, with its pins, operating conditions, the
  specification table, the main curves and what changed from the published amplifier.
- doc/model.rst describes the model, its parameters and equations, and holds its records.
- doc/design_review.rst holds the review of the plan, with the run that covers each finding.
- doc/design_notes.rst holds each design failure met while building, with its cause and fix.
- doc/crossings.rst holds the record of the last crossings run and what the crossings found.
