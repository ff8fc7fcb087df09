#!/usr/bin/env python3
"""Writes the model's long records: the CDS transfer with its linearity, and the disturbance sweep."""

import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import model_bench  # noqa: E402
import ondra_model as model  # noqa: E402

SWINGS_MV = np.arange(0, 85, 5)
AMPLITUDES_MV = [1, 3, 10, 30, 100, 200, 300]


def load(folder):
    """The model at the corner of one model bench run folder."""
    folder = Path(folder)
    for name in ("model_block.log", "model_read.log", "model_read_waves.txt", "cells.spice"):
        if not (folder / name).is_file():
            raise ValueError(f"{folder} has no {name}; run the model bench there first")
    return model_bench.prepare((folder / "model_block.log").read_text(),
                               (folder / "model_read.log").read_text(),
                               folder / "model_read_waves.txt",
                               (folder / "cells.spice").read_text())


def transfer(corner, swings_mv=SWINGS_MV):
    """CDS output (V) against column swing (V) in the model, the kick's residue included."""
    kick = corner.kick(0)
    swings = np.asarray(swings_mv, dtype=float) * 1e-3
    outputs = np.array([corner.gain(swing) * swing + kick.out_residue for swing in swings])
    return swings, outputs


def linearity(swings, outputs):
    """Deviation of each output from the least-squares line, and that line's slope."""
    if len(swings) < 3:
        raise ValueError("need three points or more for a line")
    slope, offset = np.polyfit(swings, outputs, 1)
    return outputs - (slope * swings + offset), slope


def revision():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise ValueError(f"cannot read the commit: {error}") from error
    return commit + (" with uncommitted changes" if dirty else "")


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in rows]
    return "\n".join(lines + [rule])


def linearity_record(folders):
    parts = []
    for name, folder in folders:
        corner = load(folder)
        swings, outputs = transfer(corner)
        deviation, slope = linearity(swings, outputs)
        rows = []
        for swing, output, miss in zip(swings, outputs, deviation):
            gain = output / swing if swing > 0 else float("nan")
            rows.append([f"{swing * 1e3:.0f}", f"{output * 1e3:.3f}",
                         "" if swing == 0 else f"{gain:.4f}", f"{miss * 1e6:+.1f}"])
        worst = np.max(np.abs(deviation))
        parts.append(f"{name}\n{'~' * len(name)}\n\n"
                     f"Slope of the least-squares line {slope:.4f}, largest deviation from it "
                     f"{worst * 1e6:.1f} uV at the output, {worst / (outputs[-1] - outputs[0]) * 100:.3f} % "
                     f"of the swing.\n\n"
                     + table(["swing (mV)", "output (mV)", "gain", "from line (uV)"], rows) + "\n")
    return parts


def disturbance_record(folders):
    rows = []
    for name, folder in folders:
        corner = load(folder)
        amplitudes = [amplitude * 1e-3 for amplitude in AMPLITUDES_MV]
        biased = corner.disturbance_errors(-0.8, amplitudes)
        zero = corner.disturbance_errors(0.0, amplitudes)
        for amplitude, error_biased, error_zero in zip(AMPLITUDES_MV, biased, zero):
            rows.append([name, f"{amplitude}", f"{error_biased * 1e6:.1f}", f"{error_zero * 1e6:.1f}",
                         f"{(error_zero / error_biased - 1) * 100:.1f}"])
        largest_biased = corner.largest_disturbance(-0.8)
        largest_zero = corner.largest_disturbance(0.0)
        rows.append([name, "largest within 300 uV", f"{largest_biased * 1e3:.3f} mV",
                     f"{largest_zero * 1e3:.3f} mV", f"{(largest_biased / largest_zero - 1) * 100:.1f}"])
    return [table(["corner", "amplitude (mV)", "error, PW -0.8 V (uV)", "error, PW 0 V (uV)",
                   "growth (%)"], rows) + "\n"]


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=["linearity", "disturbance"])
    parser.add_argument("runs", nargs="+", help="CORNER=FOLDER of a model bench run")
    arguments = parser.parse_args(argv)
    folders = []
    for run in arguments.runs:
        if "=" not in run:
            parser.error(f"{run}: expected CORNER=FOLDER")
        folders.append(tuple(run.split("=", 1)))
    try:
        parts = (linearity_record if arguments.record == "linearity" else disturbance_record)(folders)
        commit = revision()
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"model_records: {error}")
    print(f"Generated by model/model_records.py {arguments.record} from model bench runs of commit "
          f"{commit} (amplifier, bias and level shifter extracted).\n")
    print("\n".join(parts))


if __name__ == "__main__":
    main(sys.argv[1:])
