"""Generates the datasheet plots in doc/plots/ from ngspice runs of the channel with its extracted blocks."""

import argparse
import io
import math
import os
import re
import subprocess
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))
import block_netlists  # noqa: E402
import model_bench  # noqa: E402
import noise_cds  # noqa: E402

CONFIG = "signoff/ondra.toml"
DECKS = ROOT / "benches" / "plots"
JOBS = 2
SIZE_LIMIT = 80_000

IDEAL_GAIN = 4.0
GAIN_LIMIT_PCT = 2.0
PWELL_FREQUENCY = 1e3
NOISE_TEMPERATURES = {"tt": [27, 125], "fast_hot": [125]}

# Each condition takes its corner header and cells from one run of the noise bench, whose
# cells hold every block of the channel.
CONDITIONS = {
    "tt": ("tt", 27),
    "tt_125c": ("tt", 125),
    "fast_hot": ("fast_hot", 125),
}

GROUPS = ["M1 (input)", "cascodes, VCN replica", "pMOS load", "reset switch", "bias",
          "pixel, column load", "other"]
ROLE_GROUPS = {
    "input": "M1 (input)",
    "cascodes": "cascodes, VCN replica",
    "load": "pMOS load",
    "switch": "reset switch",
}
CHANNEL_GROUPS = {
    "xbias": "bias",
    "xpix": "pixel, column load",
    "xload": "pixel, column load",
    "xclamp": "pixel, column load",
    "xazinv": "other",
}

# A group can be silent at some frequencies when its only entries were clipped, and the
# log-log integration needs a positive density, so we floor it far below any device.
DENSITY_FLOOR = 1e-60

FAILURE = re.compile(r"^\s*error\b|failed!|checkvalid|timestep too small|fatal", re.IGNORECASE | re.MULTILINE)


# sign-off runs and run folders

def corner_header(run_deck):
    """The corner's lines of a sign-off deck, everything before its cells."""
    lines = run_deck.splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".include cells.spice"]
    if not ends:
        raise ValueError("the sign-off deck has no '.include cells.spice' line")
    header = lines[:ends[0]]
    for needed in (r"\.temp\s", r"\.param\s+vdd=", r"\.param\s+vddpix=", r"\.include\s"):
        if not any(re.match(needed, line, re.IGNORECASE) for line in header):
            raise ValueError(f"the sign-off deck's header has no line matching {needed!r}")
    if not header[0].startswith("*"):
        raise ValueError("the sign-off deck's title line is not a comment")
    return "\n".join(header) + "\n"


def header_temperature(header):
    match = re.search(r"^\.temp\s+(\S+)", header, re.IGNORECASE | re.MULTILINE)
    return float(match.group(1))


def signoff_runs(out):
    """Run the noise bench at every condition and return each condition's run folder."""
    for corner, temperatures in NOISE_TEMPERATURES.items():
        folder = out / "signoff" / corner
        command = ["signoff", "sim", CONFIG, "noise", "--corner", corner,
                   "--at", "temp=" + ",".join(str(value) for value in temperatures),
                   "-j", str(min(JOBS, len(temperatures))), "--out", str(folder)]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=one_thread())
        (out / f"signoff_{corner}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise RuntimeError(f"{' '.join(command)} exited {result.returncode}, "
                               f"see {out / f'signoff_{corner}.log'}:\n{result.stderr[-2000:]}")

    folders = {}
    for condition, (corner, temperature) in CONDITIONS.items():
        pattern = re.compile(rf"{corner}_temp_{temperature}(\.0+)?")
        runs = [path for path in (out / "signoff" / corner / "spec" / "noise").glob("*")
                if pattern.fullmatch(path.name)]
        if len(runs) != 1:
            raise RuntimeError(f"expected one noise run for {corner} at {temperature} C, found {len(runs)}")
        header = corner_header((runs[0] / "run.sp").read_text())
        if header_temperature(header) != temperature:
            raise RuntimeError(f"{runs[0]} runs at {header_temperature(header)} C, not {temperature} C")
        folders[condition] = runs[0]
    return folders


def one_thread():
    return dict(os.environ, OMP_NUM_THREADS="1")


def prepare(source, folder, config=ROOT / CONFIG):
    """Write a run folder for a deck of benches/plots with the sign-off run's header and cells."""
    header = corner_header((source / "run.sp").read_text())
    cells = (source / "cells.spice").read_text()
    judged = block_netlists.verdicts(cells, block_netlists.drawn_blocks(config))
    on_schematic = [block for block, verdict in judged.items() if verdict != "extracted"]
    if on_schematic:
        raise RuntimeError(f"{source / 'cells.spice'} holds the schematic of {', '.join(on_schematic)}, "
                           "where the plots need every drawn block extracted")
    if "ondra_amp" not in judged:
        raise RuntimeError(f"{source / 'cells.spice'} holds no extracted ondra_amp")

    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.txt"):
        stale.unlink()
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(cells)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
        f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    return header


def run_deck(deck, folder):
    log = folder / (Path(deck).stem + ".log")
    result = subprocess.run(["ngspice", "-b", str(DECKS / deck)], cwd=folder,
                            capture_output=True, text=True, env=one_thread())
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice {deck} in {folder} exited {result.returncode}, see {log}")
    failure = FAILURE.search(text)
    if failure:
        line = text[text.rfind("\n", 0, failure.start()) + 1:].splitlines()[0].strip()
        raise RuntimeError(f"ngspice {deck} in {folder}: {line}")
    return text


# measurements

def figures(text):
    """The 'name = value' lines that a deck echoes, keyed by everything left of ' = '."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+(?: \w+)*) = (.*)", line.strip())
        if match:
            found[match.group(1)] = match.group(2).strip()
    return found


def figure(found, key):
    if key not in found:
        raise ValueError(f"the deck printed no {key}")
    try:
        value = float(found[key])
    except ValueError:
        raise ValueError(f"{key} = {found[key]!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{key} = {found[key]} is not finite")
    return value


def vectors(path, names):
    table = noise_cds.read_table(path)
    missing = [name for name in names if name not in table]
    if missing:
        raise ValueError(f"{path}: no vector {', '.join(missing)}")
    return [table[name] for name in names]


def loop_gain(z11, z12, z21, z22):
    """Return ratio of the amplifier's transadmittance, from the closed loop's impedance matrix.

    The reciprocal part of the admittance matrix (y12) is the feedback network and the
    non-reciprocal part (y21 - y12) is the amplifier.
    """
    determinant = z11 * z22 - z12 * z21
    y11 = z22 / determinant
    y12 = -z12 / determinant
    y21 = -z21 / determinant
    y22 = z11 / determinant
    return (y21 - y12) * (-y12) / (y11 * y22 - y12 * y12)


def crossover(frequency, loop):
    """Frequency where the loop gain last falls through 0 dB, and the phase margin there."""
    if np.real(loop[0]) <= 0:
        raise ValueError("loop gain at the lowest frequency is not positive, so its sign is wrong")
    magnitude = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    falling = np.nonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]
    if not falling.size:
        raise ValueError("loop gain never falls through 0 dB")
    index = falling[-1]
    share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    log_frequency = np.log10(frequency[index]) + share * np.log10(frequency[index + 1] / frequency[index])
    phase_there = phase[index] + share * (phase[index + 1] - phase[index])
    return float(10 ** log_frequency), float(180 + phase_there)


def value_at(frequency, values, at):
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"the sweep does not reach {at:g} Hz")
    return float(np.interp(np.log(at), np.log(frequency), values))


def amp_devices(cells):
    """Group of every transistor of the extracted ondra_amp, by the net on its gate."""
    roles = model_bench.amplifier_roles(model_bench.subcircuit_lines(cells, "ondra_amp"))
    return {device: ROLE_GROUPS[role] for device, role in roles.items()}


def noise_group(entry, devices):
    """Device group of one per-device entry of the noise bench (onoise.m.xch.xamp.x15.m...)."""
    if not entry.startswith(("onoise.", "onoise_")):
        raise ValueError(f"{entry} is not a device noise entry")
    path = re.sub(r"^[a-z]\.", "", entry[len("onoise") + 1:]).split(".")
    if path[0] == "xch" and len(path) > 2:
        if path[1] == "xamp":
            if path[2] not in devices:
                raise ValueError(f"{entry}: {path[2]} is not a transistor of the extracted ondra_amp")
            return devices[path[2]]
        if path[1] in CHANNEL_GROUPS:
            return CHANNEL_GROUPS[path[1]]
        if path[1].startswith("xshift_"):
            return "other"
    if path[0] == "xwells" or (len(path) == 1 and path[0].startswith("r")):
        return "other"
    raise ValueError(f"{entry} belongs to no device group")


def group_noise(spectra, gain, allowed, devices):
    """Input-referred rms of each device group after CDS, in uV."""
    totals, clipped = noise_cds.check_entries(spectra, allowed)
    frequency = spectra["frequency"]
    densities = {group: np.zeros_like(frequency) for group in GROUPS}
    seen = set()
    for name in totals:
        density = spectra[name]
        if name in clipped:
            density = np.nan_to_num(np.clip(density, 0, None))
        group = noise_group(name, devices)
        densities[group] = densities[group] + density
        match = re.match(r"onoise[._]m\.xch\.xamp\.(\w+)\.", name)
        if match:
            seen.add(match.group(1))
    missing = sorted(set(devices) - seen)
    if missing:
        raise ValueError(f"no noise entry for ondra_amp devices {', '.join(missing)}")
    powers = {group: noise_cds.integrate_cds(frequency, np.maximum(density, DENSITY_FLOOR))
              for group, density in densities.items()}
    return {group: math.sqrt(power) / gain * 1e6 for group, power in powers.items()}


def largest(values):
    return max(values, key=values.get)


# simulations

def reads(folder):
    found = figures(run_deck("read.sp", folder))
    rows = []
    for row in range(7):
        swing = figure(found, f"row {row} swing_mv")
        step = figure(found, f"row {row} step_mv")
        rows.append((swing, step))
    settle = {key: figure(found, "settle_" + key) for key in ("amplify_s", "final_v", "band_v", "us")}
    wave = vectors(folder / "read_wave.txt", ["time", "v(out)"])
    return rows, settle, wave


def loops(folder):
    run_deck("loop.sp", folder)
    result = {}
    for config in ("reset", "amplify"):
        pairs = ("11", "12", "21", "22")
        names = ["frequency"] + [f"z{pair}_{part}" for pair in pairs for part in ("re", "im")]
        columns = dict(zip(names, vectors(folder / f"loop_{config}.txt", names)))
        z = {pair: columns[f"z{pair}_re"] + 1j * columns[f"z{pair}_im"] for pair in pairs}
        loop = loop_gain(z["11"], z["12"], z["21"], z["22"])
        result[config] = (columns["frequency"], loop, crossover(columns["frequency"], loop))
    return result


def pwell(folder):
    run_deck("pwell.sp", folder)
    result = {}
    for level in ("bias", "zero"):
        frequency, transfer = vectors(folder / f"pwell_{level}.txt", ["frequency", "transfer"])
        result[level] = (frequency, transfer)
    return result


def noise(folder, cells):
    run_deck("noise.sp", folder)
    spectra = noise_cds.read_table(folder / "noise_contributions.txt")
    gain = noise_cds.closed_loop_gain(noise_cds.read_table(folder / "noise_gain.txt"))
    allowed = noise_cds.allowed_devices(DECKS / "noise.sp")
    groups = group_noise(spectra, gain, allowed, amp_devices(cells))
    total = noise_cds.input_noise_uv(spectra, gain, allowed)
    quadrature = math.sqrt(sum(value ** 2 for value in groups.values()))
    if abs(quadrature / total - 1) > 0.01:
        raise ValueError(f"device groups add up to {quadrature:.2f} uV, the total is {total:.2f} uV")
    return groups, total


# plots

def revision():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.strip()
    changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True, check=True).stdout.strip()
    return commit + (" with uncommitted changes" if changes else "")


def condition_label(condition, header):
    """'tt, 1.8 V, 27 C' or 'fast_hot (ff, 1.98 V, 125 C, ...)' from the sign-off deck's title line."""
    corner = CONDITIONS[condition][0]
    words = re.sub(r"^\*\s*run at\s*", "", header.splitlines()[0]).strip()
    return words if words.startswith(corner + ",") else f"{corner} ({words})"


def new_figure():
    plt.rcParams.update({"font.size": 8.5, "legend.fontsize": 7.5})
    figure_, axes = plt.subplots(2, 1, figsize=(7.2, 5.6), sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    return figure_, axes


def save(figure_, path, title, subtitle, source):
    figure_.suptitle(title + "\n" + textwrap.fill(subtitle, 110), fontsize=8.5)
    footer = textwrap.fill(source, 150)
    figure_.text(0.01, 0.005, footer, fontsize=6, color="0.35", va="bottom")
    figure_.tight_layout(rect=(0, 0.02 + 0.018 * footer.count("\n"), 1, 1))
    buffer = io.BytesIO()
    figure_.savefig(buffer, dpi=100)
    plt.close(figure_)

    # A palette of 64 colours keeps the lines and the anti-aliased text, at half the size.
    image = Image.open(buffer).convert("RGB").quantize(colors=64)
    image.save(path, optimize=True)
    size = path.stat().st_size
    if size > SIZE_LIMIT:
        raise RuntimeError(f"{path} is {size} bytes, above {SIZE_LIMIT}")


def plot_transfer(path, rows, corner, source):
    swing = np.array([row[0] for row in rows])
    step = np.array([row[1] for row in rows])
    figure_, (top, bottom) = new_figure()
    top.plot([0, swing.max()], [0, IDEAL_GAIN * swing.max()], color="0.6", lw=1, label="ideal, gain 4")
    top.plot(swing, step, "o-", ms=4, lw=1.2, label="transistor reads, SHS - SHR")
    top.set_ylabel("CDS output step (mV)")
    top.legend(loc="upper left")
    top.grid(alpha=0.3)

    signal = swing > 1
    error = (step[signal] / swing[signal] / IDEAL_GAIN - 1) * 100
    bottom.plot(swing[signal], error, "o-", ms=4, lw=1.2, color="C1")
    for x, y, gain in zip(swing[signal], error, step[signal] / swing[signal]):
        bottom.annotate(f"{gain:.4f}", (x, y), textcoords="offset points", xytext=(0, 6),
                        ha="center", fontsize=7)
    bottom.axhline(0, color="0.6", lw=1)
    low, high = error.min(), error.max()
    margin = max(0.05, 0.6 * (high - low))
    bottom.set_ylim(low - margin, high + margin)
    bottom.set_ylabel("gain error (%)")
    bottom.set_xlabel("pixel swing at the column, SHR - SHS (mV)")
    bottom.grid(alpha=0.3)
    note = f"the specification allows {GAIN_LIMIT_PCT:g} % either way; labels give the gain (V/V)"
    bottom.text(0.99, 0.06, note, transform=bottom.transAxes, ha="right", fontsize=7, color="0.3")
    save(figure_, path, f"CDS transfer, {corner}",
         "Amplifier, bias and level shifter from their extracted layouts. Column driven from a source through "
         "20 kΩ with 1.5 pF, SHR at tA + 0.4 µs, SHS at tA + 2.0 µs, 2 pF load.", source)


def plot_settling(path, settle, wave, corner, source):
    time_axis, out = wave
    opening = settle["amplify_s"]
    window = (time_axis >= opening - 0.3e-6) & (time_axis <= opening + 4.0e-6)
    microseconds = (time_axis[window] - opening) * 1e6
    final, band = settle["final_v"], settle["band_v"]

    figure_, (top, bottom) = new_figure()
    top.plot(microseconds, out[window], lw=1.2, label="OUT")
    top.axhline(final, color="0.6", lw=1, ls="--", label=f"final value {final:.4f} V at tA + 4 µs")
    bottom.plot(microseconds, (out[window] - final) * 1e3, lw=1.2)
    bottom.axhspan(-band * 1e3, band * 1e3, color="C2", alpha=0.2,
                   label=f"0.1 % of the output step, ±{band * 1e3:.3f} mV")
    for axis in (top, bottom):
        axis.axvline(0.4, color="C1", lw=1, ls=":")
        axis.axvline(2.0, color="C3", lw=1.2)
        axis.axvline(settle["us"], color="C2", lw=1, ls="--")
        axis.grid(alpha=0.3)
    top.text(0.42, top.get_ylim()[0], " SHR", color="C1", fontsize=7, va="bottom")
    top.text(2.02, top.get_ylim()[0], " SHS", color="C3", fontsize=7, va="bottom")
    bottom.text(settle["us"] + 0.03, -6 * band * 1e3, f"settled {settle['us']:.2f} µs", color="C2", fontsize=7)
    top.set_ylabel("OUT (V)")
    top.legend(loc="center right")
    bottom.set_ylim(-8 * band * 1e3, 8 * band * 1e3)
    bottom.set_ylabel("OUT - final (mV)")
    bottom.set_xlabel("time from AZ opening, tA (µs)")
    bottom.legend(loc="upper right")
    save(figure_, path, f"Output settling of the 80 mV read, {corner}",
         "Amplifier, bias and level shifter from their extracted layouts, 2 pF load. The specification asks for "
         "0.1 % within 2 µs of tA.", source)


def plot_loop(path, result, corner, source):
    figure_, (top, bottom) = new_figure()
    for color, config in zip(("C0", "C1"), ("reset", "amplify")):
        frequency, loop, (crossing, margin) = result[config]
        top.semilogx(frequency, 20 * np.log10(np.abs(loop)), color=color, lw=1.2,
                     label=f"{config}: crossover {crossing / 1e6:.2f} MHz, phase margin {margin:.1f} deg")
        bottom.semilogx(frequency, np.degrees(np.unwrap(np.angle(loop))), color=color, lw=1.2)
        top.plot(crossing, 0, "o", color=color, ms=4)
        bottom.plot(crossing, margin - 180, "o", color=color, ms=4)
    top.axhline(0, color="0.6", lw=1)
    bottom.axhline(-120, color="0.6", lw=1, ls=":")
    bottom.text(bottom.get_xlim()[0] * 1.5, -118, "60 deg of margin", fontsize=7, color="0.4", va="bottom")
    label_frequency_axes(top, bottom, "loop gain (dB)", "loop gain phase (deg)")
    save(figure_, path, f"Loop gain in the reset and amplify configuration, {corner}",
         "Amplifier and bias from their extracted layouts. Return ratio from the closed loop's two-port impedances "
         "at the gate and OUT, PW at -0.8 V.", source)


def label_frequency_axes(top, bottom, top_label, bottom_label):
    top.set_ylabel(top_label)
    bottom.set_ylabel(bottom_label)
    bottom.set_xlabel("frequency (Hz)")
    top.legend(loc="lower left")
    for axis in (top, bottom):
        axis.grid(alpha=0.3, which="major")


def plot_pwell(path, result, corner, source):
    figure_, (top, bottom) = new_figure()
    labels = {"bias": "PW at -0.8 V", "zero": "PW at 0 V"}
    at = {}
    for level in ("bias", "zero"):
        frequency, transfer = result[level]
        at[level] = value_at(frequency, 20 * np.log10(transfer), PWELL_FREQUENCY)
        top.semilogx(frequency, 20 * np.log10(transfer), lw=1.2,
                     label=f"{labels[level]}: {at[level]:.2f} dB at 1 kHz")
    frequency = result["bias"][0]
    if not np.array_equal(frequency, result["zero"][0]):
        raise ValueError("the two p-well sweeps have different frequencies")
    difference = 20 * np.log10(result["zero"][1] / result["bias"][1])
    bottom.semilogx(frequency, difference, lw=1.2, color="C2")
    bottom.plot(PWELL_FREQUENCY, at["zero"] - at["bias"], "o", color="C2", ms=4)
    bottom.annotate(f"{at['zero'] - at['bias']:.2f} dB at 1 kHz", (PWELL_FREQUENCY, at["zero"] - at["bias"]),
                    textcoords="offset points", xytext=(8, -12), fontsize=7)
    top.axvline(PWELL_FREQUENCY, color="0.6", lw=1, ls=":")
    bottom.axvline(PWELL_FREQUENCY, color="0.6", lw=1, ls=":")
    label_frequency_axes(top, bottom, "OUT / VNEG (dB)", "reduction by\nthe bias (dB)")
    save(figure_, path, f"P-well to output transfer in the amplify configuration, {corner}",
         "Amplifier and bias from their extracted layouts. PW is fed from VNEG through 1 kΩ. The specification asks for "
         "2 dB less at 1 kHz with PW at -0.8 V than at 0 V.", source)


def plot_noise(path, results, source):
    plt.rcParams.update({"font.size": 8.5, "legend.fontsize": 7.5})
    figure_, axis = plt.subplots(figsize=(7.2, 5.2))
    positions = np.arange(len(GROUPS))
    height = 0.8 / len(results)
    for offset, (label, (groups, total)) in enumerate(results.items()):
        values = [groups[group] for group in GROUPS]
        bars = axis.barh(positions + (offset - (len(results) - 1) / 2) * height, values, height=height,
                         label=f"{label}: total {total:.1f} µV rms")
        axis.bar_label(bars, labels=[f"{value:.1f}" if value >= 1 else f"{value:.2g}" for value in values],
                       fontsize=6, padding=2)
    axis.set_yticks(positions)
    axis.set_yticklabels(GROUPS)
    axis.invert_yaxis()
    axis.set_xlabel("input-referred noise at the column after CDS (µV rms)")
    axis.grid(alpha=0.3, axis="x")
    axis.legend(loc="lower right")
    save(figure_, path, "Read noise by device group, an estimate from .noise",
         "Per-device .noise spectra weighted by the CDS transfer 4 sin²(πfT), T = 1.6 µs from SHR to SHS, "
         "amplify configuration. Every analog block from its extracted layout. "
         "Photodiode reset noise is excluded.", source)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/plots", help="run folder")
    parser.add_argument("--plots", default="doc/plots", help="folder for the PNG files")
    options = parser.parse_args(argv)
    out = ROOT / options.out
    plots = ROOT / options.plots
    out.mkdir(parents=True, exist_ok=True)
    plots.mkdir(parents=True, exist_ok=True)
    started = time.time()

    sources = signoff_runs(out)
    folders = {(condition, deck): out / condition / deck
               for condition, deck in [("tt", "read"), ("tt", "loop"), ("tt", "pwell"),
                                       ("tt", "noise"), ("tt_125c", "noise"), ("fast_hot", "noise")]}
    headers = {key: prepare(sources[key[0]], folder) for key, folder in folders.items()}
    cells = {condition: (sources[condition] / "cells.spice").read_text() for condition in CONDITIONS}

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        jobs = {
            "read": pool.submit(reads, folders["tt", "read"]),
            "loop": pool.submit(loops, folders["tt", "loop"]),
            "pwell": pool.submit(pwell, folders["tt", "pwell"]),
        }
        for condition in ("fast_hot", "tt_125c", "tt"):
            jobs[condition] = pool.submit(noise, folders[condition, "noise"], cells[condition])
        results = {name: job.result() for name, job in jobs.items()}

    commit = revision()
    corner = condition_label("tt", headers["tt", "read"])

    def source(condition, deck):
        return (f"benches/plots/{deck}.sp run in {options.out}/{condition}/{deck}, corner header and cells "
                f"from signoff sim {CONFIG} noise; scripts/datasheet_plots.py (make plots), commit {commit}")

    rows, settle, wave = results["read"]
    plot_transfer(plots / "cds_transfer.png", rows, corner, source("tt", "read"))
    plot_settling(plots / "settling.png", settle, wave, corner, source("tt", "read"))
    plot_loop(plots / "loop_gain.png", results["loop"], corner, source("tt", "loop"))
    plot_pwell(plots / "pwell_transfer.png", results["pwell"], corner, source("tt", "pwell"))
    noise_results = {condition_label(condition, headers[condition, "noise"]): results[condition]
                     for condition in ("fast_hot", "tt_125c", "tt")}
    plot_noise(plots / "noise_contributions.png", noise_results, source("{fast_hot,tt_125c,tt}", "noise"))

    # datasheet figures
    for swing, step in rows:
        gain = f"{step / swing:.4f}" if swing > 1 else "-"
        print(f"read swing_mv = {swing:.2f} step_mv = {step:.3f} gain = {gain}")
    print(f"settle_us = {settle['us']:.3f}")
    for config, (_, loop, (crossing, margin)) in results["loop"].items():
        print(f"{config} loop_db = {20 * np.log10(abs(loop[0])):.2f} crossover_mhz = {crossing / 1e6:.3f} "
              f"phase_margin_deg = {margin:.2f}")
    for level, (frequency, transfer) in results["pwell"].items():
        transfer_db = value_at(frequency, 20 * np.log10(transfer), PWELL_FREQUENCY)
        print(f"pwell {level} transfer_db_1khz = {transfer_db:.3f}")
    for label, (groups, total) in noise_results.items():
        top = largest(groups)
        print(f"noise {label}: input_uv = {total:.2f}, largest {top} {groups[top]:.2f} uV")
    print(f"plots in {options.plots}, {time.time() - started:.0f} s")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, ValueError, KeyError, RuntimeError, subprocess.CalledProcessError) as error:
        sys.exit(f"datasheet_plots: {error}")
