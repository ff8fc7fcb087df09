import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet_plots as plots

CASES = Path(__file__).resolve().parent / "cases" / "plots"
AMP = (CASES / "amp_cells.spice").read_text()
FREQUENCY = np.geomspace(1, 1e9, 181)


# device groups

def test_groups_of_a_small_extraction():
    assert plots.amp_devices(AMP) == {
        "x0": "cascodes, VCN replica",
        "x1": "cascodes, VCN replica",
        "x2": "cascodes, VCN replica",
        "x3": "pMOS load",
        "x5": "cascodes, VCN replica",
        "x15": "M1 (input)",
        "x17": "M1 (input)",
        "x18": "reset switch",
    }


def test_gate_on_an_unknown_net_fails():
    with pytest.raises(ValueError, match="X3"):
        plots.amp_devices(AMP.replace("X3 s3 VBP VDDA", "X3 s3 d1 VDDA"))


def test_missing_amplifier_or_input_device_fails():
    with pytest.raises(ValueError):
        plots.amp_devices(AMP.replace(".subckt ondra_amp", ".subckt other_amp"))
    without_m1 = AMP.replace("VSS gate d1 PW", "VSS vcn d1 PW").replace("d1 gate VSS PW", "d1 vcn VSS PW")
    with pytest.raises(ValueError, match="gate"):
        plots.amp_devices(without_m1)
    with pytest.raises(ValueError):
        plots.amp_devices(AMP.replace(".ends ondra_amp", ""))


@pytest.mark.parametrize("entry, group", [
    ("onoise.m.xch.xamp.x15.msky130_fd_pr__nfet_01v8", "M1 (input)"),
    ("onoise.m.xch.xamp.x18.msky130_fd_pr__nfet_g5v0d10v5", "reset switch"),
    ("onoise.m.xch.xamp.x3.msky130_fd_pr__pfet_01v8", "pMOS load"),
    ("onoise.m.xch.xamp.x0.msky130_fd_pr__nfet_01v8", "cascodes, VCN replica"),
    ("onoise.m.xch.xbias.xmn1a.msky130_fd_pr__nfet_01v8", "bias"),
    ("onoise_r.xch.xbias.xrb.x0.rbody", "bias"),
    ("onoise.m.xch.xpix.xmsf.msky130_fd_pr__nfet_g5v0d10v5", "pixel, column load"),
    ("onoise.m.xch.xload.xmb1.msky130_fd_pr__nfet_g5v0d10v5", "pixel, column load"),
    ("onoise.m.xch.xshift_az.xmdn.msky130_fd_pr__nfet_g5v0d10v5", "other"),
    ("onoise_d.xwells.xsub.dsky130_fd_pr__model__parasitic__diode_ps2dn", "other"),
    ("onoise_rpw", "other"),
])
def test_noise_entries_map_to_groups(entry, group):
    assert plots.noise_group(entry, plots.amp_devices(AMP)) == group


@pytest.mark.parametrize("entry", [
    "onoise.m.xch.xamp.x99.msky130_fd_pr__nfet_01v8",
    "onoise.m.xch.xfilter.xm1.msky130_fd_pr__nfet_01v8",
    "onoise_vdda",
    "inoise_spectrum",
])
def test_unknown_noise_entry_fails(entry):
    with pytest.raises(ValueError):
        plots.noise_group(entry, plots.amp_devices(AMP))


# group noise after CDS

def test_group_noise_known_answer():
    # Flat densities to 1 GHz: CDS doubles them on average, so D gives 2 D 1e9 V2 at the output.
    density = np.full_like(FREQUENCY, 1e-16)
    m1 = "onoise.m.xch.xamp.x15.msky130_fd_pr__nfet_01v8"
    spectra = {
        "frequency": FREQUENCY,
        m1: density,
        m1 + ".id": density * 0.7,
        m1 + ".1overf": density * 0.3,
        "onoise.m.xch.xamp.x3.msky130_fd_pr__pfet_01v8": density * 3,
        "onoise_rpw": density * 0.25,
    }
    devices = {"x15": "M1 (input)", "x3": "pMOS load"}
    groups = plots.group_noise(spectra, 4.0, {}, devices)
    assert groups["M1 (input)"] == pytest.approx(math.sqrt(2e-7) / 4 * 1e6, rel=0.02)
    assert groups["pMOS load"] == pytest.approx(math.sqrt(6e-7) / 4 * 1e6, rel=0.02)
    assert groups["other"] == pytest.approx(math.sqrt(0.5e-7) / 4 * 1e6, rel=0.02)
    assert groups["bias"] < 1e-6


def test_group_noise_needs_every_amplifier_device():
    spectra = {"frequency": FREQUENCY,
               "onoise.m.xch.xamp.x15.msky130_fd_pr__nfet_01v8": np.full_like(FREQUENCY, 1e-16)}
    with pytest.raises(ValueError, match="x17"):
        plots.group_noise(spectra, 4.0, {}, {"x15": "M1 (input)", "x17": "M1 (input)"})


def test_group_noise_fails_on_a_negative_entry():
    negative = np.full_like(FREQUENCY, 1e-16)
    negative[5] = -1e-18
    spectra = {"frequency": FREQUENCY, "onoise.m.xch.xamp.x15.msky130_fd_pr__nfet_01v8": negative}
    with pytest.raises(ValueError, match="negative"):
        plots.group_noise(spectra, 4.0, {}, {"x15": "M1 (input)"})


def test_largest_group_in_both_orders():
    assert plots.largest({"bias": 1.0, "pMOS load": 2.0}) == "pMOS load"
    assert plots.largest({"pMOS load": 2.0, "bias": 1.0}) == "pMOS load"
    assert plots.largest({"bias": 3.0, "pMOS load": 2.0}) == "bias"


# loop gain

def impedances(admittance):
    z = np.linalg.inv(admittance)
    return z[0, 0], z[0, 1], z[1, 0], z[1, 1]


def test_loop_gain_of_a_known_two_port():
    # Inverting transconductor gm from the gate to OUT, feedback Yf, gate Yg and output Yo to ground.
    # Its return ratio is gm Yf / ((Yg + Yf)(Yo + Yf) - Yf^2) = 1e-7 / 1.2e-8.
    gm, feedback, gate, output = 1e-3, 1e-4, 1e-4, 1e-5
    admittance = np.array([[gate + feedback, -feedback], [gm - feedback, output + feedback]])
    z11, z12, z21, z22 = impedances(admittance)
    assert plots.loop_gain(z11, z12, z21, z22) == pytest.approx(1e-7 / 1.2e-8, rel=1e-9)


def test_loop_gain_of_a_capacitive_loop():
    # The same loop with Cf = 250 fF, 1 pF on the gate, 2 pF and 40 MOhm on OUT, at 1 MHz.
    omega = 2 * np.pi * 1e6
    gm, feedback, gate, output = 150e-6, 1j * omega * 250e-15, 1j * omega * 1e-12, 1 / 40e6 + 1j * omega * 2e-12
    admittance = np.array([[gate + feedback, -feedback], [gm - feedback, output + feedback]])
    expected = gm * feedback / ((gate + feedback) * (output + feedback) - feedback ** 2)
    assert plots.loop_gain(*impedances(admittance)) == pytest.approx(expected, rel=1e-9)


def test_loop_gain_sign_follows_the_amplifier():
    admittance = np.array([[2e-4, -1e-4], [-1e-3 - 1e-4, 1.1e-4]])
    assert plots.loop_gain(*impedances(admittance)) == pytest.approx(-1e-7 / 1.2e-8, rel=1e-9)
    transposed = np.array([[2e-4, 1e-3 - 1e-4], [-1e-4, 1.1e-4]])
    assert plots.loop_gain(*impedances(transposed)) < 0


def two_pole(frequency, dc_gain=1000.0, first=1e3, second=1e6):
    return dc_gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def test_crossover_of_a_two_pole_loop():
    frequency = np.geomspace(100, 1e9, 281)
    dc_gain, first, second = 1000.0, 1e3, 1e6
    # |T| = 1 is a quadratic in f^2: f^4 / (f1 f2)^2 + f^2 (1 / f1^2 + 1 / f2^2) + 1 - A0^2 = 0
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - dc_gain ** 2
    expected = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(expected / first) + math.atan(expected / second))
    crossing, phase_margin = plots.crossover(frequency, two_pole(frequency))
    assert crossing == pytest.approx(expected, rel=0.01)
    assert phase_margin == pytest.approx(margin, abs=0.5)
    assert 40 < phase_margin < 60


def test_crossover_fails_without_a_crossing_or_with_the_wrong_sign():
    frequency = np.geomspace(100, 1e5, 121)
    with pytest.raises(ValueError, match="0 dB"):
        plots.crossover(frequency, two_pole(frequency))
    frequency = np.geomspace(100, 1e9, 281)
    with pytest.raises(ValueError, match="sign"):
        plots.crossover(frequency, -two_pole(frequency))


def test_value_outside_the_sweep_fails():
    frequency = np.geomspace(1e4, 1e8, 81)
    assert plots.value_at(frequency, np.log10(frequency), 1e5) == pytest.approx(5.0)
    with pytest.raises(ValueError):
        plots.value_at(frequency, np.log10(frequency), 1e3)


# deck output and sign-off runs

LOG = """Circuit: * run at tt, 1.8 v, 27 c
out_shr             =  8.565950e-01
row 5 swing_mv = 80.009
row 5 step_mv = 319.458
settle_us = 1.44391
settle_band_v =
settle_final_v = nan
Note: Simulation executed from .control section
"""


def test_figures_from_a_log():
    found = plots.figures(LOG)
    assert plots.figure(found, "row 5 swing_mv") == pytest.approx(80.009)
    assert plots.figure(found, "row 5 step_mv") == pytest.approx(319.458)
    assert plots.figure(found, "settle_us") == pytest.approx(1.44391)
    assert "out_shr" not in found


@pytest.mark.parametrize("key", ["row 6 swing_mv", "settle_band_v", "settle_final_v"])
def test_missing_or_garbled_figure_fails(key):
    with pytest.raises(ValueError):
        plots.figure(plots.figures(LOG), key)


@pytest.mark.parametrize("text, failed", [
    ("Error: measure  tx  when(WHEN) : out of interval\n", True),
    (" meas tran tx when v(a)=2 rise=1 failed!\n", True),
    ("Warning from checkvalid: vector nosuch is not available or has zero length.\n", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-06\n", True),
    ("Warning: xwells.xsub:sky130_fd_pr__model__parasitic__diode_ps2dn_diode: IKR too small\n", False),
    ("No. of Data Rows : 321\nrest_v = 0.852777\n", False),
])
def test_failure_lines_of_ngspice(text, failed):
    assert bool(plots.FAILURE.search(text)) == failed


RUN_DECK = """* run at tt, 1.8 V, 27 C
.param mismatch_factor=1
.include /kit/models.spice
.option seed=1 reltol=1e-4 gmin=1e-15
.temp 27.0
.param vdd=1.8
.param vddpix=3.3
.include cells.spice
vdda vdda 0 {vdd}
.end
"""


def test_corner_header_stops_before_the_cells():
    header = plots.corner_header(RUN_DECK)
    assert header.splitlines()[-1] == ".param vddpix=3.3"
    assert "vdda" not in header
    assert plots.header_temperature(header) == 27.0
    assert plots.condition_label("tt", header) == "tt, 1.8 V, 27 C"
    assert plots.condition_label("fast_hot", header) == "fast_hot (tt, 1.8 V, 27 C)"


@pytest.mark.parametrize("old, new", [
    (".include cells.spice", "* no cells"),
    (".temp 27.0", "* no temperature"),
    (".param vdd=1.8", "* no supply"),
])
def test_corner_header_without_a_needed_line_fails(old, new):
    with pytest.raises(ValueError):
        plots.corner_header(RUN_DECK.replace(old, new))


def signoff_folder(tmp_path, cells):
    source = tmp_path / "signoff"
    source.mkdir(exist_ok=True)
    (source / "run.sp").write_text(RUN_DECK)
    (source / "cells.spice").write_text(cells)
    return source


def test_extracted_cells_are_prepared(tmp_path):
    source = signoff_folder(tmp_path, AMP)
    plots.prepare(source, tmp_path / "run", CASES / "config.toml")
    assert (tmp_path / "run" / "header.spice").read_text() == plots.corner_header(RUN_DECK)
    assert (tmp_path / "run" / "cells.spice").read_text() == AMP
    assert "num_threads=1" in (tmp_path / "run" / ".spiceinit").read_text()


def test_schematic_amplifier_is_refused(tmp_path):
    schematic = ".subckt ondra_amp IN OUT AZH VBP VCP IBN PW VDDA VSS\n" \
                "xm1 d1 gate VSS PW sky130_fd_pr__nfet_01v8 W=10 L=2 nf=2\n.ends ondra_amp\n"
    source = signoff_folder(tmp_path, schematic)
    with pytest.raises(RuntimeError, match="schematic of ondra_amp"):
        plots.prepare(source, tmp_path / "run", CASES / "config.toml")
    assert not (tmp_path / "run").exists()


def test_schematic_of_another_drawn_block_is_refused(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text((CASES / "config.toml").read_text()
                      + '\n[[cell]]\nname = "ondra_bias"\nlayout = "build/layout/ondra_bias.gds"\n')
    source = signoff_folder(tmp_path, AMP)
    with pytest.raises(RuntimeError, match="schematic of ondra_bias"):
        plots.prepare(source, tmp_path / "run", config)


def test_cells_without_the_amplifier_or_garbled_are_refused(tmp_path):
    bias = AMP[AMP.index("* ondra_bias"):]
    with pytest.raises(RuntimeError, match="no extracted ondra_amp"):
        plots.prepare(signoff_folder(tmp_path, bias), tmp_path / "run", CASES / "config.toml")
    with pytest.raises(ValueError, match="no .ends"):
        plots.prepare(signoff_folder(tmp_path, AMP.replace(".ends ondra_amp", "")), tmp_path / "run",
                      CASES / "config.toml")


def test_the_channel_configuration_is_the_default(tmp_path):
    source = signoff_folder(tmp_path, AMP.replace("X15 VSS", "xm1 VSS"))
    with pytest.raises(RuntimeError, match="schematic of .*ondra_amp"):
        plots.prepare(source, tmp_path / "run")
