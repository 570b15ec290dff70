import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "rules" / "device_range.py"


def run(*paths):
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    return done.returncode, figures, done.stdout + done.stderr


def netlist(tmp_path, *devices):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell D G S B\n" + "\n".join(devices) + "\n.ends\n")
    return path


@pytest.mark.parametrize("line, outside", [
    ("XM1 D G S B sg13_hv_nmos w=4u l=8u ng=1 m=1", 0),
    ("XM1 D G S B sg13_hv_nmos w=4u l=16u ng=1 m=1", 1),        # too long
    ("XM1 D G S B sg13_hv_nmos w=4u l=10u ng=1 m=1", 0),        # at the limit
    ("XM1 D G S B sg13_hv_nmos w=4u l=0.42u ng=1 m=1", 1),      # under the NMOS minimum
    ("XM1 D G S B sg13_hv_pmos w=4u l=0.42u ng=1 m=1", 0),      # the PMOS minimum is lower
    ("XM1 D G S B sg13_hv_pmos w=60u l=2u ng=5 m=1", 1),        # 12 um a finger
    ("XM1 D G S B sg13_hv_pmos w=60u l=2u ng=6 m=1", 0),        # 10 um a finger
    ("XM1 D G S B sg13_hv_pmos w=0.25u l=2u ng=1 m=1", 1),      # too narrow
    ("XM1 D G S B sg13_hv_pmos w=125e-6 l=16e-6 ng=5", 2),      # both, in plain numbers
    ("XM1 D G S B sg13_hv_nmos\n+ w=2u l=11u", 1),              # continued line
    ("XR1 A B VSS rppd w=0.5e-6 l=720e-6 m=1 b=0", 0),          # not a MOS
])
def test_known_devices(tmp_path, line, outside):
    rc, figures, out = run(netlist(tmp_path, line, "XM9 D G S B sg13_hv_nmos w=1u l=1u ng=1"))
    assert int(figures["outside_range"]) == outside, out
    assert rc == (1 if outside else 0), out


@pytest.mark.parametrize("line", ["XM1 D G S B sg13_hv_nmos w=4u ng=1",          # no l
                                  "XM1 D G S B sg13_hv_nmos w=4x l=8u ng=1",      # garbled size
                                  "XM1 D G S B sg13_hv_nmos w=4u l=8u ng=two"])   # garbled fingers
def test_unreadable_device_fails(tmp_path, line):
    rc, figures, out = run(netlist(tmp_path, line))
    assert rc == 2 and figures == {}, out


def test_missing_netlist_fails(tmp_path):
    rc, figures, out = run(tmp_path / "none.spice")
    assert rc == 2 and figures == {}, out


def test_netlist_with_no_mos_fails(tmp_path):
    rc, figures, out = run(netlist(tmp_path, "XR1 A B VSS rppd w=0.5e-6 l=720e-6 m=1 b=0"))
    assert rc == 1, out


def test_every_built_netlist_inside_the_model_range():
    cells = re.search(r"^CELLS := (.+)$", (ROOT / "Makefile").read_text(), re.M)[1].split()
    paths = [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in cells]
    rc, figures, out = run(*paths)
    assert rc == 0 and int(figures["outside_range"]) == 0, out
