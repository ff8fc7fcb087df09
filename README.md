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

The first table is spec/table.md of `signoff run signoff/ondra.toml` on commit a2489dc,
at the tt, slow_cold and fast_hot corners, and the second that of
`signoff run signoff/ondra_amp.toml` on the same commit, which judges the drawn amplifier
core alone.

In every bench that runs the amplifier (channel, loop, pwell, noise, offset, read,
exposure and ramp), ondra_amp is simulated from its extracted layout with its wiring
capacitance. The bias, pixel, column load, clamp, level shifters and the sequencer are
not drawn and are simulated from their schematics, as are all blocks of the column,
lshift and bias_start benches. signoff's status column reads "on the schematic" for every
row of the channel's table even so; CI's scripts/amp_extracted.py reads the netlist of
each run and fails if any run that holds ondra_amp used its schematic (78 runs of that
sign-off, all extracted). The logic rows come from Icarus and from the routed sequencer.
The model's rows are not measured, because the model is not built yet.
`signoff/pending` lists these with every other open item.

At the crossings of the specification's ranges (doc/crossings.rst, schematic blocks with
the extracted amplifier), top_gain, cds_gain and ramp_stability miss at ss, 125 C, 1.62 V
with low-resistance poly, and ramp_stability also at ff, -40 C, 1.98 V with
high-resistance poly; `signoff/pending` holds them with their figures and reasons.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole channel reads a pixel, CDS gain at the typical corner | at least 3.92, at most 4.08 | 3.9914 | V/V | tt | 3.9914 | 4.0027 | met on the schematic |
| CDS gain for pixel swings up to 80 mV, whole channel | at least 3.92, at most 4.08 | 3.9886 | V/V | fast_hot | 3.9886 | 4.0098 | met on the schematic |
| Output within 0.1% of its final value, from the start of the amplify phase | at most 2 | 1.729 | us | slow_cold | 1.5926 | 1.729 | met on the schematic |
| Power from both supplies, averaged over a row | at most 170 | 94.925 | uW | tt | 94.925 | 94.925 | met on the schematic |
| Open-loop DC gain at the reset operating point, p-well at -0.8 V | at least 60 | 73.879 | dB | fast_hot | 73.879 | 76.111 | met on the schematic |
| Phase margin in the reset and in the amplify configuration | at least 60 | 81.982 | deg | fast_hot | 81.982 | 99.382 | met on the schematic |
| P-well-to-output transfer at 1 kHz in the amplify phase, below that with the p-well at ground | at least 2 | 2.3365 | dB | fast_hot | 2.3365 | 3.0139 | met on the schematic |
| Input-referred read noise after CDS, rms, excluding photodiode reset noise, estimate from .noise | at most 300 | 182.26 | uV | fast_hot temp=125 | 148.64 | 182.26 | met on the schematic |
| Input-referred offset after CDS, untrimmed, sigma | at most 1.5 | 0.0052172 | mV | tt, sigma of 30 samples | 0.0052172 | 0.0052172 | met on the schematic |
| Bias within 2% of its final value, from VDDA reaching 90% of its final value | at most 10 | 1.1035 | us | slow_cold | 0 | 1.1035 | met on the schematic |
| Output peak-to-peak in a quiet microsecond after the supply ramp, reset and amplify configuration | at most 1 | 0.64927 | mV | slow_cold | 0.004706 | 0.64927 | met on the schematic |
| CDS gain of the model against the transistors at the same corner | at most 0.5 |  | % |  |  |  | not measured |
| Growth with the reverse bias of the largest 1 us decaying-sine p-well disturbance within a fixed input-referred error | at least 30 |  | % |  |  |  | not measured (stretch) |
| Self-checking sequencer testbench, failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Sequencer outputs unknown after reset, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Setup slack of the routed sequencer at the slow and fast corners, 5% derate | at least 0 | 175.84 | ns | tt | 175.84 | 175.84 | met |
| Hold slack of the routed sequencer at the slow and fast corners, 5% derate | at least 0 | 0.15859 | ns | tt | 0.15859 | 0.15859 | met |
| Violations after detailed routing of the sequencer | at most 0 | 0 |  | tt | 0 | 0 | met |
| Gate-to-body voltage of M1 over every read, the over-range read included | at most 1.98 | 1.8668 | V | fast_hot | 1.829 | 1.8668 | met on the schematic |
| Lowest gate voltage of M1, over-range read with the photodiode driven to ground | at least -0.3 | 0.31136 | V | slow_cold | 0.31136 | 0.3487 | met on the schematic |
| Column level after reset, above the 0.55 V that the cascoded load needs plus an 80 mV read | at least 0.7 | 1.536 | V | slow_cold | 1.536 | 2.1192 | met on the schematic |
| Gate-to-body voltage of M1 through both supply ramps | at most 1.98 | 1.8332 | V | slow_cold | 1.7577 | 1.8332 | met on the schematic |
| Open-loop gain with the output at the top of an 80 mV read | at least 57 | 71.063 | dB | slow_cold | 71.063 | 74.708 | met on the schematic |
| CDS gain of a 50 us exposure of steady light, the row held after SHR | at least 3.92, at most 4.08 | 4.0127 | V/V | fast_hot | 3.9944 | 4.0127 | met on the schematic |
| Input edges after which a level shifter failed to switch, all three shifters both ways | at most 0 | 0 |  | tt vddpix=3.0 | 0 | 0 | met on the schematic |
| Every shifter powers up with OUT_N high, RS and RST off and AZ closed | at least 1 | 1 |  | tt vddpix=3.0 | 1 | 1 | met on the schematic |
| Slowest allowed OUT_N rising edge, AZ closing softly | at least 200 | 247.77 | ns | fast_hot vddpix=3.6 | 247.77 | 359.04 | met on the schematic |
| OUT_N falling edge, RS turning on slowly | at least 100 | 127.58 | ns | fast_hot vddpix=3.6 | 127.58 | 181.25 | met on the schematic |
| Bias current error 20 us after VDDA is applied steady with the bias forced into its zero-current state | at most 2 | 0.0004168 | % | tt | 1.4184e-05 | 0.0004168 | met on the schematic |
| Bias current error 1 ms after a 10 ms VDDA ramp | at most 2 | 0.00014658 | % | slow_cold | 3.987e-06 | 0.00014658 | met on the schematic |
| Lowest column level of a normal read above the level where the column load loses 1 % of its current | at least 0.3 | 1.2097 | V | slow_cold | 1.2097 | 1.6201 | met on the schematic |
| Column level held by the clamp with the photodiode driven to ground | at least 0.5 | 0.60477 | V | slow_cold | 0.60477 | 1.1726 | met on the schematic |
| Clamp current during a normal read, 0.5 % of the column current | at most 20 | 0.056681 | nA | fast_hot | 3.1641e-06 | 0.056681 | met on the schematic |
| Output step when AZ opens, rest level to SHR, the share of the gain-error budget | at most 5 | 4.6285 | mV | fast_hot | 3.3372 | 4.6285 | met on the schematic |
| Rise of the amplifier's rest level with the p-well at -0.8 V against 0 V, the threshold shift of M1 | at least 0.1 | 0.15511 | V | slow_cold | 0.15511 | 0.15984 | met on the schematic |
| CDS gain of reads near 10 and 80 mV on the amplifier with its bias, every mismatch sample | at least 3.92, at most 4.08 | 4.0114 | V/V | tt sample 22 | 3.989 | 4.0114 | met on the schematic |
| Sample sigma of the CDS gain of the 80 mV read, a third of the 2 % band | at most 0.0267 | 0.001637 | V/V | tt, sigma of 30 samples | 0.001637 | 0.001637 | met on the schematic |

The drawn amplifier core alone (DRC in KLayout and Magic with no violation, LVS in netgen
with 16 devices and 9 ports matched, wiring 229 fF):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Open-loop DC gain of the drawn amplifier at the reset operating point, p-well at -0.8 V | at least 60 | 73.879 | dB | fast_hot | 73.879 | 76.111 | met |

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
