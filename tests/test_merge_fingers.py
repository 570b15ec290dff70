import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "merge_fingers.py"

NETLIST = """.subckt core VDD VSS A B G
X0 A G B VSS sg13_hv_nmos ad=0.1p pd=1u as=0.3p ps=3u w=1u l=8u pre_layout=0
X1 B G A VSS sg13_hv_nmos ad=0.2p pd=2u as=0.4p ps=4u w=1u l=8u pre_layout=0
X2 A G B VSS sg13_hv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=4u pre_layout=0
X3 A G B VSS sg13_hv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2u l=8u pre_layout=0
X4 A B VDD VDD sg13_hv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=8u pre_layout=0
X5 A G VDD VSS sg13_hv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=8u pre_layout=0
C0 A VSS 1.5e-15
.ends core
"""


def run(tmp_path, text):
    source, target = tmp_path / "core.spice", tmp_path / "merged.spice"
    if text is not None:
        source.write_text(text)
    done = subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)], capture_output=True, text=True)
    return done.returncode, (target.read_text() if target.exists() else ""), done.stdout + done.stderr


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            words = line.split()
            found[words[0]] = (words[1:6], dict(w.split("=") for w in words[6:]))
    return found


def test_two_fingers_either_way_round_become_one(tmp_path):
    rc, text, out = run(tmp_path, NETLIST)
    assert rc == 0, out
    found = devices(text)
    nets, params = found["X0"]
    assert nets == ["A", "G", "B", "VSS", "sg13_hv_nmos"] and "X1" not in found
    assert float(params["w"]) == pytest.approx(2e-6) and params["ng"] == "2" and params["l"] == "8u"
    # X1 is drawn B to A, so its source area joins X0's drain area
    assert float(params["ad"]) == pytest.approx(0.1e-12 + 0.4e-12)
    assert float(params["as"]) == pytest.approx(0.3e-12 + 0.2e-12)
    assert float(params["pd"]) == pytest.approx(1e-6 + 4e-6)
    assert "merge_fingers: 6 MOS fingers as 5 devices" in out


@pytest.mark.parametrize("kept", ["X2", "X3", "X4", "X5"])   # other length, finger width, gate and model, nets
def test_fingers_that_differ_stay_apart(tmp_path, kept):
    rc, text, out = run(tmp_path, NETLIST)
    nets, params = devices(text)[kept]
    assert params["ng"] == "1", out


def test_capacitors_and_subcircuit_lines_are_kept(tmp_path):
    rc, text, out = run(tmp_path, NETLIST)
    assert "C0 A VSS 1.5e-15" in text and text.startswith(".subckt core") and ".ends core" in text


@pytest.mark.parametrize("text", [None,                                   # missing
                                  "X0 A G B VSS sg13_hv_nmos w=1u\n",     # no subcircuit
                                  NETLIST.replace("w=2u", "w=2q"),        # garbled width
                                  NETLIST.replace(" l=4u", "")])          # no length
def test_missing_or_garbled_input_fails(tmp_path, text):
    rc, merged, out = run(tmp_path, text)
    assert rc == 2 and merged == "", out
