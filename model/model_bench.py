#!/usr/bin/env python3
"""Model bench: block runs and transistor reads at the corner, then the model against them."""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import ondra_model as model  # noqa: E402
from noise_cds import device_totals, read_table  # noqa: E402

BLOCK_DECK = ROOT / "benches" / "model_block.sp"
READ_DECK = ROOT / "benches" / "model_read.sp"
WELLS = ROOT / "benches" / "wells.sp"
MIM = "sky130_fd_pr__cap_mim_m3_1"

# the bench's column, as in both decks: pixel follower's 20 kOhm and 1.5 pF of line
COLUMN_RESISTANCE = 20e3
COLUMN_CAPACITANCE = 1.5e-12

# the part of Cin and Cf that the block runs may add to the netlist's MIM units
WIRING_LIMIT = 0.10


# netlist

def subcircuit_lines(text, name):
    """Instance lines of one subcircuit, continuations joined and comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip():
            joined.append(line.strip())
    body, inside = [], False
    for line in joined:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            inside = True
        elif words[0].lower() == ".ends" and inside:
            return body
        elif inside and not line.startswith("*"):
            body.append(line)
    raise ValueError(f"no subcircuit {name} in the netlist")


def instance_parameters(words):
    values = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            values[key.lower()] = value
    return values


def feedback_capacitors(lines, density, edge_bias):
    """Cin and Cf of ondra_amp from its MIM units: gate to IN and gate to OUT."""
    cin = cf = 0.0
    units = {"in": 0, "out": 0}
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("x") or MIM not in (word.lower() for word in words):
            continue
        nodes = {words[1].lower(), words[2].lower()}
        parameters = instance_parameters(words[3:])
        try:
            width = float(parameters["w"])
            length = float(parameters["l"])
            mult = float(parameters.get("mult", parameters.get("m", "1")))
        except (KeyError, ValueError) as error:
            raise ValueError(f"MIM unit without a usable size: {line}") from error
        value = model.mim_capacitance(width, length, density, edge_bias, mult)
        if nodes == {"gate", "in"}:
            cin += value
            units["in"] += 1
        elif nodes == {"gate", "out"}:
            cf += value
            units["out"] += 1
    if not units["in"] or not units["out"]:
        raise ValueError(f"ondra_amp has {units['in']} Cin and {units['out']} Cf units in the netlist")
    return cin, cf


GROUPS = {
    "gate": "input",
    "vbp": "load",
    "vcp": "cascodes",
    "vcn": "cascodes",
    "ibn": "cascodes",
    "azh": "switch",
}


def amplifier_roles(lines):
    """Noise group of every transistor of ondra_amp, from the net on its gate."""
    roles = {}
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith(("x", "m")) or len(words) < 6:
            continue
        if not any(word.lower().startswith(("sky130_fd_pr__nfet", "sky130_fd_pr__pfet")) for word in words):
            continue
        gate = words[2].lower()
        if gate not in GROUPS:
            raise ValueError(f"ondra_amp transistor {words[0]} has its gate on {words[2]}, of no known group")
        roles[words[0].lower()] = GROUPS[gate]
    if "input" not in roles.values():
        raise ValueError("no transistor of ondra_amp has its gate on the gate node")
    return roles


def noise_group(entry, roles):
    """Group of an onoise entry: onoise.m.xamp.x15.msky130..., onoise_r.xbias..., onoise_rcol."""
    name = re.sub(r"^onoise[._]", "", entry)
    path = name.split(".", 1)[1] if re.match(r"^[a-z]\.", name) else name
    parts = path.split(".")
    if parts[0] == "xamp":
        if len(parts) < 2 or parts[1] not in roles:
            raise ValueError(f"noise entry {entry} names no transistor of ondra_amp")
        return roles[parts[1]]
    if parts[0] == "xbias":
        return "bias"
    if parts[0] == "rcol":
        return "column"
    return "other"


# runs

def run_deck(deck, folder, header, netlist, name):
    lines = deck.read_text().splitlines()
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}", f".include {WELLS}"] + lines[1:])
    path = folder / f"{name}.sp"
    path.write_text(text + "\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                            env=environment)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise ValueError(f"ngspice stopped on {name}, exit {result.returncode}")
    errors = [line for line in log.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    if errors:
        raise ValueError(f"{name}: {errors[0].strip()}")
    return log


def rows(log, key, count, width):
    found = []
    for line in log.splitlines():
        words = line.split()
        if words and words[0] == key:
            if len(words) != width + 1:
                raise ValueError(f"garbled {key} line: {line}")
            found.append([float(word) for word in words[1:]])
    if len(found) != count:
        raise ValueError(f"{len(found)} {key} lines, expected {count}")
    return found


def scalars(log, names):
    values = {}
    for line in log.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match and match.group(1) in names:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"no {', '.join(missing)} in the block run")
    return values


@dataclass
class Block:
    """Figures of the block runs at one p-well level."""
    levels: np.ndarray
    gains: np.ndarray        # |OUT / gate| at each level
    gm: float
    gmb: float
    gout: float
    cgate: float
    cin: float
    cf: float
    cout: float
    caz: float
    cpw_gate: float
    cpw_out: float


def parse_block(log):
    values = scalars(log, ["mim_ca_ff_um2", "mim_dw_um", "rest_v"])
    switch = rows(log, "switch", 2, 3)
    open_loop = rows(log, "open_loop", 14, 8)
    capacitance = rows(log, "capacitance", 2, 9)
    blocks = {}
    for level in (-0.8, 0.0):
        runs = [row for row in open_loop if abs(row[0] - level) < 1e-6]
        caps = [row for row in capacitance if abs(row[0] - level) < 1e-6]
        if len(runs) != 7 or len(caps) != 1:
            raise ValueError(f"block runs at PW {level} V are incomplete")
        levels = np.array([row[1] for row in runs])
        gains = np.array([-complex(row[2], row[3]).real for row in runs])
        zout = complex(runs[0][4], runs[0][5])
        pw_gain = complex(runs[0][6], runs[0][7])
        gate_gain = complex(runs[0][2], runs[0][3])
        gout = (1 / zout).real
        gm = -(gate_gain * (1 / zout)).real
        gmb = -(pw_gain * (1 / zout)).real
        cap = caps[0]
        blocks[level] = Block(levels=levels, gains=gains, gm=gm, gmb=gmb, gout=gout,
                              cgate=cap[1], cin=cap[2], cf=cap[3], cout=cap[4], caz=cap[5],
                              cpw_gate=cap[6], cpw_out=cap[7])
    # the switch opens where its conductance, straight through two AZH levels, reaches zero
    (level_low, gate_low, conductance_low), (level_high, _, conductance_high) = switch
    if not conductance_high > conductance_low > 0:
        raise ValueError("the reset switch's conductance does not rise with AZH")
    slope = (conductance_high - conductance_low) / (level_high - level_low)
    switch_off = level_low - conductance_low / slope
    return values, blocks, switch_off


def parse_read(log, waves_path):
    timing = scalars(log, ["shr_delay_s", "shs_delay_s", "vcp_kick_uv", "vbp_kick_uv"])
    reads = rows(log, "read", 4, 6)
    waves = read_table(waves_path)
    for name in ("time", "v(out)", "v(col)", "v(azh)"):
        if name not in waves:
            raise ValueError(f"{waves_path} has no {name}")
    return timing, reads, waves


# model against the reads

@dataclass
class Corner:
    """The model's parameters at one corner, with the transistor reads that it is held to."""
    blocks: dict
    switch_off: float
    timing: dict
    reads: list
    waves: dict
    lines: list
    cin_netlist: float
    cf_netlist: float
    cin: float
    cf: float

    def network(self, level=-0.8):
        block = self.blocks[level]
        return model.Network(gm=block.gm, gout=block.gout, cin=self.cin, cf=self.cf, cp=self.cp(level),
                             cload=block.cout - block.cf, ccolumn=COLUMN_CAPACITANCE,
                             rcolumn=COLUMN_RESISTANCE, caz=block.caz, cpw_gate=block.cpw_gate)

    def cp(self, level=-0.8):
        block = self.blocks[level]
        return block.cgate - block.cin - block.cf

    def gain(self, swing=0.0):
        """The model's CDS gain of a read, the loop gain averaged over its output swing."""
        block = self.blocks[-0.8]
        rest = self.reads[0][1]
        average = model.average_gain(block.levels, block.gains, rest, self.cin / self.cf * swing)
        return model.cds_gain(self.cin, self.cf, self.cp(), average)

    def kick(self, index):
        edge, _, kick = self.reads[index][:3]
        time = self.waves["time"]
        window = (time > edge - 0.1e-6) & (time < edge + self.timing["shs_delay_s"] + 0.1e-6)
        return model.kick_residue(self.network(), time[window], self.waves["v(azh)"][window],
                                  self.switch_off, kick, edge + self.timing["shr_delay_s"],
                                  edge + self.timing["shs_delay_s"])

    def body(self):
        biased, zero = self.blocks[-0.8], self.blocks[0.0]
        return model.BodyEffect.from_ratios(biased.gmb / biased.gm, zero.gmb / zero.gm, 0.8)

    def disturbance_errors(self, level, amplitudes, linear=False):
        block = self.blocks[level]
        return model.disturbance_errors(self.network(level), self.body(), -level, block.cpw_out,
                                        self.timing["shr_delay_s"], self.timing["shs_delay_s"],
                                        self.gain(), amplitudes, linear=linear)

    def largest_disturbance(self, level):
        return model.largest_disturbance(lambda amplitude: self.disturbance_errors(level, [amplitude])[0])


def prepare(block_log, read_log, waves_path, netlist_text):
    values, blocks, switch_off = parse_block(block_log)
    timing, reads, waves = parse_read(read_log, waves_path)
    lines = subcircuit_lines(netlist_text, "ondra_amp")
    cin_netlist, cf_netlist = feedback_capacitors(lines, values["mim_ca_ff_um2"], values["mim_dw_um"])
    biased = blocks[-0.8]
    for label, drawn, seen in (("Cin", cin_netlist, biased.cin), ("Cf", cf_netlist, biased.cf)):
        if abs(seen / drawn - 1.0) > WIRING_LIMIT:
            raise ValueError(f"{label} of the block run, {seen * 1e15:.1f} fF, is far from the "
                             f"netlist's {drawn * 1e15:.1f} fF")
    # the drawn units from the netlist, and the wiring and fringe that the block run adds
    cin = cin_netlist + (biased.cin - cin_netlist)
    cf = cf_netlist + (biased.cf - cf_netlist)
    return Corner(blocks=blocks, switch_off=switch_off, timing=timing, reads=reads, waves=waves,
                  lines=lines, cin_netlist=cin_netlist, cf_netlist=cf_netlist, cin=cin, cf=cf)


def evaluate(corner, noise_path, temperature):
    biased = corner.blocks[-0.8]
    network = corner.network()
    cin, cf, cp = corner.cin, corner.cf, corner.cp()
    figures = {
        "cin_ff": corner.cin_netlist * 1e15,
        "cf_ff": corner.cf_netlist * 1e15,
        "cin_wire_ff": (cin - corner.cin_netlist) * 1e15,
        "cf_wire_ff": (cf - corner.cf_netlist) * 1e15,
        "cp_ff": cp * 1e15,
        "gm_us": biased.gm * 1e6,
        "gmb_ratio": biased.gmb / biased.gm,
        "gmb_ratio_pw0": corner.blocks[0.0].gmb / corner.blocks[0.0].gm,
        "rout_mohm": 1e-6 / biased.gout,
        "switch_off_v": corner.switch_off,
        "settle_ns": max(network.time_constants()) * 1e9,
        "loop_gain_db": 20 * np.log10(biased.gains[0] * model.feedback_factor(cin, cf, cp)),
        "vcp_kick_uv": corner.timing["vcp_kick_uv"],
        "vbp_kick_uv": corner.timing["vbp_kick_uv"],
    }

    # reads: the first carries no signal, so its SHR-to-SHS change is the kick's residue
    model_gains, read_gains = [], []
    for index, (_, _, kick_out, out_change, step, col_change) in enumerate(corner.reads):
        kick = corner.kick(index)
        if index == 0:
            residue = kick
            figures["kick_mv"] = kick_out * 1e3
            figures["residue_mv"] = model.signal_residue(kick, cin, cf) * 1e3
            figures["read_residue_mv"] = (out_change - cin / cf * col_change) * 1e3
            continue
        if step < 1e-3:
            raise ValueError(f"read {index} has a column step of {step * 1e3:.3f} mV")
        model_gain = model.read_gain(corner.gain(step), step, kick)
        read_gain = out_change / col_change
        label = round(step * 1e3)
        figures[f"gain_{label}mv"] = model_gain
        figures[f"read_gain_{label}mv"] = read_gain
        model_gains.append(model_gain)
        read_gains.append(read_gain)
    figures["cds_gain"] = model.worst_gain(model_gains)
    figures["gain_error_pct"] = model.gain_error_pct(model_gains, read_gains)
    gain = corner.gain()
    figures["offset_uv"] = model.signal_residue(residue, cin, cf) / gain * 1e6

    # noise, input-referred after CDS
    interval = corner.timing["shs_delay_s"] - corner.timing["shr_delay_s"]
    figures["ktc_uv"] = model.ktc_noise(biased.cgate, temperature) * biased.cgate / cin * 1e6
    spectra = read_table(noise_path)
    totals, _ = device_totals(spectra)
    roles = amplifier_roles(corner.lines)
    groups = {}
    for entry in totals:
        group = noise_group(entry, roles)
        groups[group] = groups.get(group, 0) + spectra[entry]
    figures["noise_uv"] = model.cds_noise(spectra["frequency"], sum(groups.values()), interval, gain) * 1e6
    for group, density in sorted(groups.items()):
        figures[f"noise_{group}_uv"] = model.cds_noise(spectra["frequency"], density, interval, gain) * 1e6

    # p-well disturbance at PW of -0.8 V and 0 V, 30 mV, and the largest within the error limit
    largest = {}
    for level, name in ((-0.8, "bias"), (0.0, "zero")):
        error = corner.disturbance_errors(level, [model.DISTURBANCE_AMPLITUDE])[0]
        figures[f"pw_error_{name}_uv"] = error * 1e6
        largest[name] = corner.largest_disturbance(level)
        figures[f"pw_largest_{name}_mv"] = largest[name] * 1e3
    figures["disturbance_gain_pct"] = model.disturbance_growth_pct(largest["bias"], largest["zero"])
    return figures


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        sys.exit(f"model_bench: needs SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_TEMP ({error})")
    try:
        block_log = run_deck(BLOCK_DECK, folder, header, netlist, "model_block")
        read_log = run_deck(READ_DECK, folder, header, netlist, "model_read")
        corner = prepare(block_log, read_log, folder / "model_read_waves.txt", netlist.read_text())
        figures = evaluate(corner, folder / "model_noise.txt", temperature)
    except (OSError, ValueError, KeyError, np.linalg.LinAlgError) as error:
        sys.exit(f"model_bench: {error}")
    for name, value in figures.items():
        if not np.isfinite(value):
            sys.exit(f"model_bench: {name} is {value}")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
