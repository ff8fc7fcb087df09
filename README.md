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

| Block | File | Ports |
|---|---|---|
| ondra_pixel | spice/ondra_pixel.spice | VDDPIX RST_N RS_N PD COL VSS |
| ondra_colload | spice/ondra_colload.spice | COL VBNC VCNC VSS |
| ondra_clamp | spice/ondra_clamp.spice | COL VDDA VDDPIX VSS |
| ondra_bias | spice/ondra_bias.spice | VDDA VSS VBP VCP IBN VBNC VCNC |
| ondra_amp | spice/ondra_amp.spice | IN OUT AZH VBP VCP IBN PW VDDA VSS |
| ondra_lshift | spice/ondra_lshift.spice | IN OUT OUT_N VDDA VDDPIX VSS |
| ondra_seq | rtl/ondra_seq.sv | clk rst_n start hold rs rst az shr shs busy |
| ondra_channel | spice/ondra_channel.spice | wires the analog blocks; included by the benches |

The sequencer reads one row in 5.0 us from a start pulse. While `hold` is high at
2.6 us the row waits after SHR with AZ open, which lets the pixel integrate an
exposure before SHS.

## Results

The first table is the sign-off run of signoff/ondra.toml that `.ci/run` made on a clean
clone of commit 76768f3, at the tt, slow_cold and fast_hot corners. It ended with
SIGNOFF PASS, with every row met and the three planted faults caught. The second table
is the run of signoff/ondra_amp.toml in the same CI run, which judges the drawn amplifier
core alone. `scripts/datasheet_table.py` wrote both from the runs' tables and added the
Source column.

In every bench that runs the amplifier (channel, loop, pwell, noise, offset, read,
exposure, ramp and the model), ondra_amp is simulated from its extracted layout with its
wiring capacitance. The bias, pixel, column load, clamp, level shifters and sequencer
are not drawn and are simulated from their schematics, as are all blocks of the column,
lshift and bias_start benches. signoff's own status column reads "on the schematic" for
every channel row even so (a pending item); CI's scripts/amp_extracted.py reads the
netlist of each run and fails if any run that holds ondra_amp used its schematic (81
runs in this one, all extracted). The model rows come from the model bench, which runs
the model's block decks and transistor reads on the extracted amplifier. The logic rows
come from Icarus and from the routed sequencer.

At the crossings of the specification's ranges (doc/crossings.rst, commit 54b95e3, whose
circuits are those of 76768f3), top_gain and cds_gain miss at ss, 125 C, 1.62 V with
low-resistance poly; `signoff/pending` holds them with their figures and reasons.

| Row | What | Limit | Worst | Unit | Where | Status | Source |
|---|---|---|---|---|---|---|---|
| function_tt | Whole channel reads a pixel, CDS gain at the typical corner | at least 3.92, at most 4.08 | 3.9913 | V/V | tt | met | extracted amplifier, other blocks schematic |
| cds_gain | CDS gain for pixel swings up to 80 mV, whole channel | at least 3.92, at most 4.08 | 3.9887 | V/V | fast_hot | met | extracted amplifier, other blocks schematic |
| settling | Output within 0.1% of its final value, from the start of the amplify phase | at most 2 | 1.729 | us | slow_cold | met | extracted amplifier, other blocks schematic |
| power | Power from both supplies, averaged over a row | at most 170 | 94.925 | uW | tt | met | extracted amplifier, other blocks schematic |
| dc_gain | Open-loop DC gain at the reset operating point, p-well at -0.8 V | at least 60 | 73.881 | dB | fast_hot | met | extracted amplifier, other blocks schematic |
| stability | Phase margin in the reset and in the amplify configuration | at least 60 | 81.983 | deg | fast_hot | met | extracted amplifier, other blocks schematic |
| pwell_rejection | P-well-to-output transfer at 1 kHz in the amplify phase, below that with the p-well at ground | at least 2 | 2.3365 | dB | fast_hot | met | extracted amplifier, other blocks schematic |
| read_noise | Input-referred read noise after CDS, rms, excluding photodiode reset noise, estimate from .noise | at most 300 | 182.26 | uV | fast_hot temp=125 | met | extracted amplifier, other blocks schematic |
| offset_sigma | Input-referred offset after CDS, untrimmed, sigma | at most 1.5 | 0.0051392 | mV | tt, sigma of 30 samples | met | extracted amplifier, other blocks schematic |
| startup | Bias within 2% of its final value, from VDDA reaching 90% of its final value | at most 10 | 0.91307 | us | slow_cold | met | extracted amplifier, other blocks schematic |
| ramp_stability | Output peak-to-peak in a quiet microsecond after the supply ramp, reset and amplify configuration | at most 1 | 0.22156 | mV | fast_hot | met | extracted amplifier, other blocks schematic |
| model_gain | CDS gain of the model against the transistors at the same corner | at most 0.5 | 0.11017 | % | fast_hot | met | model, on the extracted amplifier |
| disturbance | Growth with the reverse bias of the largest 1 us decaying-sine p-well disturbance within a fixed input-referred error | at least 30 | 30.529 | % | fast_hot | met (stretch) | model, on the extracted amplifier |
| logic_bench | Self-checking sequencer testbench, failed checks | at most 0 | 0 |  | tt | met | RTL in Icarus |
| logic_reset | Sequencer outputs unknown after reset, in Icarus | at most 0 | 0 |  | tt | met | RTL in Icarus |
| logic_setup | Setup slack of the routed sequencer at the slow and fast corners, 5% derate | at least 0 | 175.84 | ns | tt | met | routed layout of the sequencer |
| logic_hold | Hold slack of the routed sequencer at the slow and fast corners, 5% derate | at least 0 | 0.15859 | ns | tt | met | routed layout of the sequencer |
| logic_route | Violations after detailed routing of the sequencer | at most 0 | 0 |  | tt | met | routed layout of the sequencer |
| gate_stress_read | Gate-to-body voltage of M1 over every read, the over-range read included | at most 1.98 | 1.8666 | V | fast_hot | met | extracted amplifier, other blocks schematic |
| gate_floor | Lowest gate voltage of M1, over-range read with the photodiode driven to ground | at least -0.3 | 0.31134 | V | slow_cold | met | extracted amplifier, other blocks schematic |
| column_reset | Column level after reset, above the 0.55 V that the cascoded load needs plus an 80 mV read | at least 0.7 | 1.536 | V | slow_cold | met | extracted amplifier, other blocks schematic |
| gate_stress_ramp | Gate-to-body voltage of M1 through both supply ramps | at most 1.98 | 1.8332 | V | slow_cold | met | extracted amplifier, other blocks schematic |
| top_gain | Open-loop gain with the output at the top of an 80 mV read | at least 57 | 71.063 | dB | slow_cold | met | extracted amplifier, other blocks schematic |
| exposure_gain | CDS gain of a 50 us exposure of steady light, the row held after SHR | at least 3.92, at most 4.08 | 4.0127 | V/V | fast_hot | met | extracted amplifier, other blocks schematic |
| lshift_toggle | Input edges after which a level shifter failed to switch, all three shifters both ways | at most 0 | 0 |  | tt vddpix=3.0 | met | schematic |
| lshift_powerup | Every shifter powers up with OUT_N high, RS and RST off and AZ closed | at least 1 | 1 |  | tt vddpix=3.0 | met | schematic |
| lshift_rise | Slowest allowed OUT_N rising edge, AZ closing softly | at least 200 | 247.77 | ns | fast_hot vddpix=3.6 | met | schematic |
| lshift_fall | OUT_N falling edge, RS turning on slowly | at least 100 | 127.58 | ns | fast_hot vddpix=3.6 | met | schematic |
| bias_hold | Bias current error 20 us after VDDA is applied steady with the bias forced into its zero-current state | at most 2 | 0.00064321 | % | tt | met | schematic |
| bias_slow_ramp | Bias current error 1 ms after a 10 ms VDDA ramp | at most 2 | 0.00024985 | % | fast_hot | met | schematic |
| column_load_margin | Lowest column level of a normal read above the level where the column load loses 1 % of its current | at least 0.3 | 1.2097 | V | slow_cold | met | schematic |
| column_clamp | Column level held by the clamp with the photodiode driven to ground | at least 0.5 | 0.60477 | V | slow_cold | met | schematic |
| clamp_leak | Clamp current during a normal read, 0.5 % of the column current | at most 20 | 0.056681 | nA | fast_hot | met | schematic |
| az_kick | Output step when AZ opens, rest level to SHR, the share of the gain-error budget | at most 5 | 4.6284 | mV | fast_hot | met | extracted amplifier, other blocks schematic |
| body_shift | Rise of the amplifier's rest level with the p-well at -0.8 V against 0 V, the threshold shift of M1 | at least 0.1 | 0.15511 | V | slow_cold | met | extracted amplifier, other blocks schematic |
| mismatch_gain | CDS gain of reads near 10 and 80 mV on the amplifier with its bias, every mismatch sample | at least 3.92, at most 4.08 | 3.9874 | V/V | tt sample 7 | met | extracted amplifier, other blocks schematic |
| mismatch_gain_sigma | Sample sigma of the CDS gain of the 80 mV read, a third of the 2 % band | at most 0.0267 | 0.0014 | V/V | tt, sigma of 30 samples | met | extracted amplifier, other blocks schematic |
| model_cds_gain | The model's own CDS gain, Cin and Cf from the netlist's MIM units and the extracted wiring, worst of reads near 10, 40 and 80 mV | at least 3.92, at most 4.08 | 4.01 | V/V | slow_cold | met | model, on the extracted amplifier |

The drawn amplifier core alone (DRC in KLayout and Magic with no violation, LVS in netgen
with 16 devices and 9 ports matched, 229 fF of wiring):

| Row | What | Limit | Worst | Unit | Where | Status | Source |
|---|---|---|---|---|---|---|---|
| amp_dc_gain | Open-loop DC gain of the drawn amplifier at the reset operating point, p-well at -0.8 V | at least 60 | 73.881 | dB | fast_hot | met | extracted amplifier, other blocks schematic |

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

The amplifier core is drawn by one Magic script, layout/ondra_amp.tcl. This writes
build/layout/ondra_amp.mag and .gds and prints the drawn well areas, and
`make layout-png` redraws doc/ondra_amp_layout.png from the GDS:

    make layout

The sign-off has two configurations: signoff/ondra.toml runs every bench of the
channel at the tt, slow_cold and fast_hot corners with the amplifier simulated from
its extracted layout, and signoff/ondra_amp.toml checks the drawn core alone (DRC in
KLayout and Magic, LVS in netgen, open-loop gain on the extraction). `make signoff` runs
both, and CI runs `.ci/run`, which prints each configuration's time. Rows not met yet
and parts not built yet are listed, with their figures and reasons, in
`signoff/pending`.

Every block's shortest bench at the crossings of the specification's ranges (slow
transistors with fast passives and the other way round, both temperatures, both pixel
rails) runs outside CI, in about half an hour on 8 cores:

    make crossings

Its record is doc/crossings.rst.

The model's long records (the CDS transfer over 0 to 80 mV with its linearity, and the
p-well disturbance against its amplitude) come from the model bench at the three
sign-off corners, in about a minute:

    make model-records

The datasheet's plots come from simulations of the channel's blocks with the amplifier
extracted, in about a minute:

    make plots

## Documents

- doc/datasheet.rst is the channel's datasheet, with its pins, operating conditions, the
  specification table, the main curves and what changed from the published amplifier.
- doc/model.rst describes the model, its parameters and equations, and holds its records.
- doc/design_review.rst holds the review of the plan, with the run that covers each finding.
- doc/design_notes.rst holds each design failure met while building, with its cause and fix.
- doc/crossings.rst holds the record of the last crossings run and what the crossings found.
