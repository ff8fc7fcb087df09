import math
import sys
from pathlib import Path

import numpy as np
import pytest

root = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(root / "model"))

import model_bench  # noqa: E402
import ondra_model as model  # noqa: E402

CASES = root / "tests" / "cases" / "model"


# CDS gain

def test_infinite_loop_gain_gives_the_capacitor_ratio():
    assert model.cds_gain(1e-12, 250e-15, 100e-15, math.inf) == pytest.approx(4.0, rel=1e-12)


def test_loop_gain_of_100_gives_one_percent_low():
    cin, cf, cp = 1e-12, 250e-15, 100e-15
    beta = model.feedback_factor(cin, cf, cp)
    gain = model.cds_gain(cin, cf, cp, 100 / beta)
    assert (1 - gain / 4.0) * 100 == pytest.approx(0.990, abs=0.001)


def test_feedback_factor_counts_the_parasitic():
    assert model.feedback_factor(1e-12, 250e-15, 250e-15) == pytest.approx(0.25 / 1.5)


def test_negative_gain_is_refused():
    with pytest.raises(ValueError):
        model.cds_gain(1e-12, 250e-15, 100e-15, -5000)


def test_mim_unit_of_the_kit():
    assert model.mim_capacitance(11, 11, 2.0, 0.15) == pytest.approx(248.645e-15, rel=1e-9)
    assert model.mim_capacitance(10, 11, 2.0, 0.15) == pytest.approx(2e-15 * 10.15 * 11.15, rel=1e-9)


def test_average_gain_is_taken_as_one_over_a():
    levels = [0.8, 1.0, 1.2]
    assert model.average_gain(levels, [5000, 5000, 5000], 0.8, 0.3) == pytest.approx(5000)
    # A rising linearly from 1000 to 3000: the mean of 1/A is ln(3) / 2000, not 1/2000
    assert model.average_gain([0.8, 1.2], [1000, 3000], 0.8, 0.4) == pytest.approx(2000 / math.log(3), rel=1e-3)
    assert model.average_gain([0.8, 1.2], [1000, 3000], 1.0, 0.0) == pytest.approx(2000)


def test_average_gain_refuses_a_swing_outside_the_runs():
    with pytest.raises(ValueError):
        model.average_gain([0.8, 1.0], [5000, 4000], 0.9, 0.3)
    with pytest.raises(ValueError):
        model.average_gain([1.0, 0.8], [5000, 4000], 0.8, 0.1)


def test_worst_gain_in_both_orders():
    assert model.worst_gain([3.99, 4.02]) == 4.02
    assert model.worst_gain([4.02, 3.99]) == 4.02
    assert model.worst_gain([3.97, 4.02]) == 3.97
    with pytest.raises(ValueError):
        model.worst_gain([])


def test_gain_error_is_the_worst_read_in_both_orders():
    assert model.gain_error_pct([4.0, 4.04], [4.0, 4.0]) == pytest.approx(1.0)
    assert model.gain_error_pct([4.04, 4.0], [4.0, 4.0]) == pytest.approx(1.0)
    assert model.gain_error_pct([3.96, 4.0], [4.0, 4.0]) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        model.gain_error_pct([4.0], [4.0, 4.0])


# network and kick

def single_pole_network():
    # column held by a small resistance, so the gate sees Cin to ground
    return model.Network(gm=150e-6, gout=1e-9, cin=1e-12, cf=250e-15, cp=100e-15,
                         cload=2e-12, ccolumn=1e-12, rcolumn=1.0)


def single_pole_tau(network):
    total = network.cin + network.cf + network.cp
    beta = network.cf / total
    load = network.cload + network.cf * (network.cin + network.cp) / total
    return load / (beta * network.gm)


def test_network_time_constant_of_a_single_pole():
    network = single_pole_network()
    assert max(network.time_constants()) == pytest.approx(single_pole_tau(network), rel=0.01)


def test_gate_charge_settles_to_charge_over_cf_with_out_rising():
    network = single_pole_network()
    steps = 4000
    charges = np.zeros((steps, 3))
    charges[0, model.GATE] = -1e-15
    voltages = network.simulate(1e-9, np.zeros((steps, 3)), charges)
    assert voltages[-1, model.OUT] == pytest.approx(1e-15 / network.cf, rel=0.01)


def test_kick_residue_of_a_pure_charge_follows_the_pole():
    network = single_pole_network()
    tau = single_pole_tau(network)
    times = np.linspace(0, 3e-6, 3001)
    azh = np.where(times < 0.1e-6, 3.3, 0.0)   # falls in one step at 0.1 us
    result = model.kick_residue(network, times, azh, 1.7, 4e-3, 0.5e-6, 2.0e-6)
    decay = math.exp(-(0.5e-6 - result.t_off) / tau)
    assert result.out_residue == pytest.approx(4e-3 * decay / (1 - decay), rel=0.05)
    assert result.out_residue > 0


def test_overlap_feed_of_a_falling_azh_raises_out():
    # AZH falls exponentially from the switch's opening, so the charge still to come through
    # the overlap at time t after it is caz V e^(-t / tau_a). Through a single-pole loop the
    # part still to show at OUT is caz V / Cf (tau_a e^(-t / tau_a) - tau e^(-t / tau)) / (tau_a - tau).
    network = single_pole_network()
    network.caz = 1e-15
    tau = single_pole_tau(network)
    tau_azh = 50e-9
    times = np.linspace(0, 3e-6, 30001)
    azh = np.where(times < 0.1e-6, 3.3, 1.7 * np.exp(-(times - 0.1e-6) / tau_azh))
    shr, shs = 0.5e-6, 2.5e-6
    full = network.caz * 1.7 / network.cf
    delay = shr - 0.1e-6
    left = (tau_azh * math.exp(-delay / tau_azh) - tau * math.exp(-delay / tau)) / (tau_azh - tau)
    result = model.kick_residue(network, times, azh, 1.7 + 1e-9, full * (1 - left), shr, shs)
    assert abs(result.charge) < 0.02e-15
    assert result.out_residue == pytest.approx(full * left, rel=0.05)
    assert result.out_residue > 0


def test_signal_residue_takes_the_column_share_off():
    kick = model.KickResult(charge=0, out_residue=0.2e-3, column_residue=0.01e-3, t_off=0)
    assert model.signal_residue(kick, 1e-12, 250e-15) == pytest.approx(0.16e-3)


def test_kick_refuses_sampling_before_the_switch_opens():
    network = single_pole_network()
    times = np.linspace(0, 3e-6, 301)
    azh = np.where(times < 1e-6, 3.3, 0.0)
    with pytest.raises(ValueError):
        model.kick_residue(network, times, azh, 1.7, 4e-3, 0.5e-6, 2.0e-6)
    with pytest.raises(ValueError):
        model.kick_residue(network, times, np.full_like(times, 3.3), 1.7, 4e-3, 1.5e-6, 2.0e-6)


def test_read_gain_adds_the_residue_over_the_step():
    kick = model.KickResult(charge=0, out_residue=0.1e-3, column_residue=0.0, t_off=0)
    assert model.read_gain(4.0, 10e-3, kick) == pytest.approx(4.01)
    kick = model.KickResult(charge=0, out_residue=0.0, column_residue=0.1e-3, t_off=0)
    assert model.read_gain(4.0, 10e-3, kick) == pytest.approx(4.0 * 10 / 10.1)


# noise

def test_ktc_of_one_picofarad():
    assert model.ktc_noise(1e-12, 27) == pytest.approx(64.36e-6, rel=1e-3)


def test_cds_doubles_white_noise_power():
    frequency = np.geomspace(1, 1e9, 200)
    density = np.full_like(frequency, 1e-16)
    rms = model.cds_noise(frequency, density, 1.6e-6, 4.0)
    assert rms == pytest.approx(math.sqrt(2 * 1e-16 * 1e9) / 4.0, rel=0.01)


def test_cds_noise_refuses_bad_spectra():
    frequency = np.array([1.0, 10.0, 100.0])
    with pytest.raises(ValueError):
        model.cds_noise(frequency, np.array([1e-16, -1e-16, 1e-16]), 1.6e-6, 4.0)
    with pytest.raises(ValueError):
        model.cds_noise(frequency[::-1], np.full(3, 1e-16), 1.6e-6, 4.0)
    with pytest.raises(ValueError):
        model.cds_noise(frequency, np.array([1e-16, np.nan, 1e-16]), 1.6e-6, 4.0)


# p-well path

def test_body_effect_returns_its_two_ratios():
    body = model.BodyEffect.from_ratios(0.1676, 0.2324, 0.8)
    assert body.ratio(0.8) == pytest.approx(0.1676)
    assert body.ratio(0.0) == pytest.approx(0.2324)


def test_threshold_falls_as_the_body_rises():
    body = model.BodyEffect.from_ratios(0.1676, 0.2324, 0.8)
    shift = body.threshold_shift(0.8, 1e-3)
    assert shift == pytest.approx(-0.1676e-3, rel=1e-3)


def test_gmb_with_its_sign_swapped_fails():
    with pytest.raises(ValueError):
        model.BodyEffect.from_ratios(-0.1676, -0.2324, 0.8)
    with pytest.raises(ValueError):
        model.pwell_output_gain(165e-6, -27e-6, 1e-12, 250e-15, 100e-15)
    # ratios in the wrong order: gmb/gm rising with reverse bias
    with pytest.raises(ValueError):
        model.BodyEffect.from_ratios(0.2324, 0.1676, 0.8)


def test_pwell_output_gain_is_the_gate_swing_over_cf():
    assert model.pwell_output_gain(160e-6, 32e-6, 1e-12, 250e-15, 0.0) == pytest.approx(-1.0)


def test_disturbance_wave():
    assert model.disturbance(-1e-7, 0.03) == 0
    assert model.disturbance(0.25e-6, 0.03) == pytest.approx(0.03 * math.exp(-0.25))
    assert model.disturbance(0.75e-6, 0.03) == pytest.approx(-0.03 * math.exp(-0.75))


def test_disturbance_error_is_linear_and_falls_with_the_ratio():
    network = single_pole_network()
    strong = model.BodyEffect.from_ratios(0.2, 0.3, 0.8)
    errors = model.disturbance_errors(network, strong, 0.8, 0.0, 0.4e-6, 2.0e-6, 4.0,
                                      [0.01, 0.02], linear=True, start_step=50e-9)
    assert errors[1] == pytest.approx(2 * errors[0], rel=1e-6)
    weak_errors = model.disturbance_errors(network, strong, 0.0, 0.0, 0.4e-6, 2.0e-6, 4.0,
                                           [0.01], linear=True, start_step=50e-9)
    assert weak_errors[0] / errors[0] == pytest.approx(0.3 / 0.2, rel=1e-3)


def test_disturbance_error_of_a_slow_burst_is_the_pwell_gain():
    # A 100 us sine starting at SHR changes by sin(2 pi 1.6 / 100) of its amplitude by SHS, and
    # so slowly OUT follows it by (Ctot / Cf) gmb / gm.
    network = single_pole_network()
    body = model.BodyEffect.from_ratios(0.2, 0.3, 0.8)
    gain = model.pwell_output_gain(network.gm, 0.2 * network.gm, network.cin, network.cf, network.cp)
    errors = model.disturbance_errors(network, body, 0.8, 0.0, 0.4e-6, 2.0e-6, 1.0, [0.01],
                                      linear=True, start_step=20e-9, period=100e-6, decay=1.0)
    expected = abs(gain) * 0.01 * math.sin(2 * math.pi * 1.6 / 100)
    assert errors[0] == pytest.approx(expected, rel=0.03)


def test_disturbance_error_is_referred_to_the_input_by_the_gain():
    network = single_pole_network()
    body = model.BodyEffect.from_ratios(0.2, 0.3, 0.8)
    gain = model.pwell_output_gain(network.gm, 0.2 * network.gm, network.cin, network.cf, network.cp)
    errors = model.disturbance_errors(network, body, 0.8, 0.0, 0.4e-6, 2.0e-6, 4.0, [0.01],
                                      linear=True, start_step=20e-9, period=100e-6, decay=1.0)
    expected = abs(gain) * 0.01 * math.sin(2 * math.pi * 1.6 / 100) / 4.0
    assert errors[0] == pytest.approx(expected, rel=0.03)


def test_pwell_capacitance_to_the_gate_adds_to_the_body_path():
    # PW's charge on the gate through cpw_gate shows at OUT as -cpw_gate / Cf of PW, in the
    # same direction as the body effect's -(Ctot / Cf) gmb / gm
    network = single_pole_network()
    network.cpw_gate = 125e-15
    body = model.BodyEffect.from_ratios(0.2, 0.3, 0.8)
    gain = model.pwell_output_gain(network.gm, 0.2 * network.gm, network.cin, network.cf, network.cp)
    errors = model.disturbance_errors(network, body, 0.8, 0.0, 0.4e-6, 2.0e-6, 1.0, [0.01],
                                      linear=True, start_step=20e-9, period=100e-6, decay=1.0)
    expected = (abs(gain) + 0.5) * 0.01 * math.sin(2 * math.pi * 1.6 / 100)
    assert errors[0] == pytest.approx(expected, rel=0.03)


def test_pwell_capacitance_to_out_drives_out():
    # with gmb made tiny, what is left of the error comes from cpw_out
    network = single_pole_network()
    body = model.BodyEffect.from_ratios(1e-6, 2e-6, 0.8)
    plain = model.disturbance_errors(network, body, 0.8, 0.0, 0.4e-6, 2.0e-6, 1.0, [0.01],
                                     linear=True, start_step=20e-9)
    coupled = model.disturbance_errors(network, body, 0.8, 100e-15, 0.4e-6, 2.0e-6, 1.0, [0.01],
                                       linear=True, start_step=20e-9)
    assert coupled[0] > 10 * plain[0]


def test_nonlinear_disturbance_meets_the_linear_one_when_small():
    network = single_pole_network()
    body = model.BodyEffect.from_ratios(0.2, 0.3, 0.8)
    arguments = (network, body, 0.8, 0.0, 0.4e-6, 2.0e-6, 4.0, [1e-4])
    linear = model.disturbance_errors(*arguments, linear=True, start_step=50e-9)
    curved = model.disturbance_errors(*arguments, start_step=50e-9)
    assert curved[0] == pytest.approx(linear[0], rel=1e-3)


def test_disturbance_growth_in_both_orders():
    assert model.disturbance_growth_pct(2e-3, 1e-3) == pytest.approx(100.0)
    assert model.disturbance_growth_pct(1e-3, 2e-3) == pytest.approx(-50.0)
    with pytest.raises(ValueError):
        model.disturbance_growth_pct(0.0, 1e-3)


def test_largest_disturbance_of_a_linear_error():
    assert model.largest_disturbance(lambda amplitude: 0.2 * amplitude) == pytest.approx(1.5e-3, rel=1e-6)
    assert model.largest_disturbance(lambda amplitude: 0.3 * amplitude) == pytest.approx(1e-3, rel=1e-6)
    # an error that grows faster than the amplitude leaves a smaller one
    curved = model.largest_disturbance(lambda amplitude: 0.2 * amplitude * (1 + 100 * amplitude))
    assert curved < 1.5e-3


def test_largest_disturbance_fails_when_even_the_smallest_is_too_much():
    with pytest.raises(ValueError):
        model.largest_disturbance(lambda amplitude: 1e3 * amplitude)


# netlist and logs

def test_capacitors_read_from_the_netlist():
    text = (CASES / "amp_small.spice").read_text()
    lines = model_bench.subcircuit_lines(text, "ondra_amp")
    cin, cf = model_bench.feedback_capacitors(lines, 2.0, 0.15)
    unit = model.mim_capacitance(11, 11, 2.0, 0.15)
    assert cin == pytest.approx(3 * unit + model.mim_capacitance(10, 11, 2.0, 0.15))
    assert cf == pytest.approx(unit)


def test_netlist_without_cf_fails():
    text = (CASES / "amp_no_cf.spice").read_text()
    lines = model_bench.subcircuit_lines(text, "ondra_amp")
    with pytest.raises(ValueError):
        model_bench.feedback_capacitors(lines, 2.0, 0.15)
    with pytest.raises(ValueError):
        model_bench.subcircuit_lines(text, "nokit_amp")


def test_noise_groups_from_gate_nets():
    text = (CASES / "amp_small.spice").read_text()
    roles = model_bench.amplifier_roles(model_bench.subcircuit_lines(text, "ondra_amp"))
    assert model_bench.noise_group("onoise.m.xamp.x15.msky130_fd_pr__nfet_01v8", roles) == "input"
    assert model_bench.noise_group("onoise.m.xamp.x3.msky130_fd_pr__pfet_01v8", roles) == "load"
    assert model_bench.noise_group("onoise.m.xamp.x18.msky130_fd_pr__nfet_g5v0d10v5", roles) == "switch"
    assert model_bench.noise_group("onoise_r.xbias.xrb.x0.rbody", roles) == "bias"
    assert model_bench.noise_group("onoise_rcol", roles) == "column"
    with pytest.raises(ValueError):
        model_bench.noise_group("onoise.m.xamp.x99.msky130_fd_pr__nfet_01v8", roles)


def test_block_log_parses_and_garbled_lines_fail():
    log = (CASES / "block.log").read_text()
    values, blocks, switch_off = model_bench.parse_block(log)
    assert switch_off == pytest.approx(2.4 - 102.2e-6 / ((148.7e-6 - 102.2e-6) / 0.3), rel=1e-6)
    biased = blocks[-0.8]
    assert biased.gm == pytest.approx(6390 / 38.6e6, rel=1e-3)
    assert biased.gmb / biased.gm == pytest.approx(1071 / 6390, rel=1e-3)
    assert blocks[0.0].gmb / blocks[0.0].gm > biased.gmb / biased.gm
    assert (biased.cgate, biased.cin, biased.cf, biased.cout) == (1.43e-12, 1.045e-12, 2.616e-13, 2.305e-12)
    assert (biased.caz, biased.cpw_gate, biased.cpw_out) == (2.37e-16, 1.01e-14, 1.37e-14)
    assert blocks[0.0].cpw_gate == 7.9e-15
    with pytest.raises(ValueError):
        model_bench.parse_block(log.replace("switch 2.7", "switch 2.7 extra"))
    with pytest.raises(ValueError):
        model_bench.parse_block("\n".join(line for line in log.splitlines() if not line.startswith("capacitance 0")))
    with pytest.raises(ValueError):
        model_bench.parse_block(log.replace("rest_v = ", "rest = "))


def test_bench_without_its_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit) as stop:
        model_bench.main()
    assert stop.value.code not in (0, None)


def test_bench_with_a_missing_header_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "none.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(SystemExit) as stop:
        model_bench.main()
    assert stop.value.code not in (0, None)


def test_corner_network_counts_cf_once():
    _, blocks, switch_off = model_bench.parse_block((CASES / "block.log").read_text())
    corner = model_bench.Corner(blocks=blocks, switch_off=switch_off, timing={}, reads=[], waves={},
                                lines=[], cin_netlist=994.6e-15, cf_netlist=248.6e-15,
                                cin=1.045e-12, cf=2.616e-13)
    network = corner.network()
    assert network.cload == pytest.approx(2.305e-12 - 2.616e-13)
    assert network.cp == pytest.approx(1.43e-12 - 1.045e-12 - 2.616e-13)
    assert network.gm == pytest.approx(6390 / 38.6e6, rel=1e-3)
    assert corner.network(0.0).cpw_gate == 7.9e-15
