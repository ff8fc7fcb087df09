import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import amp_extracted

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "amp_extracted.py"

EXTRACTED = """* run cells
.subckt ondra_amp IN OUT AZH VBP VCP IBN PW VDDA VSS
X0 vcn vcn VSS PW sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=6
X7 gate IN sky130_fd_pr__cap_mim_m3_1 l=11 w=11
C0 OUT VSS 12.1f
.ends
.subckt ondra_bias VDDA VSS VBP VCP IBN VBNC VCNC
xm1 a b c d sky130_fd_pr__pfet_01v8 W=1 L=1
.ends
"""

SCHEMATIC = """.subckt ondra_amp IN OUT AZH VBP VCP IBN PW VDDA VSS
xm1 d1 gate VSS PW sky130_fd_pr__nfet_01v8 W=10 L=2 nf=2
xcin1 gate IN sky130_fd_pr__cap_mim_m3_1 W=11 L=11
.ends ondra_amp
"""


def test_extracted_amp_is_recognised():
    # xm1 of the bias after the amplifier's .ends must not count
    assert amp_extracted.judge(EXTRACTED) == "extracted"


def test_schematic_amp_is_recognised():
    assert amp_extracted.judge(SCHEMATIC) == "schematic"


def test_file_without_amp():
    assert amp_extracted.judge(".subckt ondra_bias A B\n.ends\n") is None


@pytest.mark.parametrize("text", [
    ".subckt ondra_amp IN OUT\nX0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n",
    ".subckt ondra_amp IN OUT\nX0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n",
])
def test_garbled_amp_fails(text):
    with pytest.raises(ValueError):
        amp_extracted.judge(text)


def write_run(folder, files):
    for name, text in files.items():
        path = folder / "spec" / name / "cells.spice"
        path.parent.mkdir(parents=True)
        path.write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


def test_run_all_extracted(tmp_path):
    result = write_run(tmp_path, {"loop/tt": EXTRACTED, "channel/slow_cold": EXTRACTED,
                                  "lshift/tt": ".subckt ondra_lshift A\n.ends\n"})
    assert result.returncode == 0, result.stderr
    assert "2 runs of channel, loop used the extracted ondra_amp" in result.stdout


@pytest.mark.parametrize("order", [("loop/tt", "loop/fast_hot"), ("loop/fast_hot", "loop/tt")])
def test_one_schematic_run_fails(tmp_path, order):
    result = write_run(tmp_path, {order[0]: EXTRACTED, order[1]: SCHEMATIC})
    assert result.returncode == 1
    assert order[1] in result.stdout


def test_empty_run_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 2


def test_run_without_amp_fails(tmp_path):
    result = write_run(tmp_path, {"lshift/tt": ".subckt ondra_lshift A\n.ends\n"})
    assert result.returncode == 2
