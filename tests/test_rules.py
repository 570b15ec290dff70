import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

RULES = Path(__file__).resolve().parent.parent / "rules"
sys.path.insert(0, str(RULES))

import layers  # noqa: E402
import lu_b  # noqa: E402
import metal_space  # noqa: E402


def draw(path, shapes):
    """shapes: ((layer, datatype), (x1, y1, x2, y2) in um) pairs, in one top cell"""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(kdb.DBox(*box))
    layout.write(str(path))
    return path


def run(script, *args):
    done = subprocess.run([sys.executable, str(RULES / script), *map(str, args)], capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    return done.returncode, {key: int(value) for key, value in figures.items()}, done.stdout + done.stderr


def n_plus(x1, y1, x2, y2):
    return [(layers.ACTIV, (x1, y1, x2, y2))]


def tie(x, y):
    return [(layers.ACTIV, (x, y, x + 1, y + 1)), (layers.PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2))]


# LU.B

def test_lu_b_tie_near_passes(tmp_path):
    gds = draw(tmp_path / "a.gds", n_plus(0, 0, 2, 2) + tie(15, 0))
    rc, figures, out = run("lu_b.py", gds)
    assert rc == 0 and figures["lu_b_violations"] == 0, out


def test_lu_b_tie_far_fails(tmp_path):
    gds = draw(tmp_path / "a.gds", n_plus(0, 0, 2, 2) + tie(23, 0))
    rc, figures, out = run("lu_b.py", gds)
    assert rc == 1 and figures["lu_b_violations"] == 1, out


def test_lu_b_every_part_counts(tmp_path):
    # a 40 um strip with a tie at one end: its near end is within reach, its far end is not
    gds = draw(tmp_path / "a.gds", n_plus(0, 0, 40, 1) + tie(-2, 0))
    rc, figures, out = run("lu_b.py", gds)
    assert rc == 1 and figures["lu_b_violations"] == 1, out
    layout, cell = layers.load(gds)
    far = lu_b.far_n_plus(layout, cell)
    assert far.bbox().left * layout.dbu == pytest.approx(19.0, abs=0.05)


def test_lu_b_ties_at_both_ends_pass(tmp_path):
    gds = draw(tmp_path / "a.gds", n_plus(0, 0, 38, 1) + tie(-2, 0) + tie(39, 0))
    rc, figures, out = run("lu_b.py", gds)
    assert rc == 0, out


def test_lu_b_reach_is_a_distance_not_a_square(tmp_path):
    # 15 um across and 15 um up is 21.2 um away: a square reach would pass it
    gds = draw(tmp_path / "a.gds", n_plus(0, 0, 0.5, 0.5) + tie(-15.5, -15.5))
    rc, figures, out = run("lu_b.py", gds)
    assert rc == 1, out


def test_lu_b_n_plus_in_a_well_is_not_counted(tmp_path):
    gds = draw(tmp_path / "a.gds", n_plus(0, 0, 2, 2) + [(layers.NWELL, (-1, -1, 3, 3))] + tie(60, 0))
    rc, figures, out = run("lu_b.py", gds)
    assert rc == 0, out


def test_lu_b_tie_inside_a_well_does_not_count(tmp_path):
    gds = draw(tmp_path / "a.gds", n_plus(0, 0, 2, 2) + tie(10, 0) + [(layers.NWELL, (9, -1, 12, 2))])
    rc, figures, out = run("lu_b.py", gds)
    assert rc == 1, out


def test_lu_b_no_tie_at_all_fails(tmp_path):
    gds = draw(tmp_path / "a.gds", n_plus(0, 0, 2, 2))
    rc, figures, out = run("lu_b.py", gds)
    assert rc == 1, out


# METAL SPACE

M1, M2, TM2 = layers.METAL["Metal1"], layers.METAL["Metal2"], layers.METAL["TopMetal2"]


def pair(layer, width, other_width, space, run):
    return [(layer, (0, 0, run, width)), (layer, (0, width + space, run, width + space + other_width))]


@pytest.mark.parametrize("case, expected", [
    (pair(M1, 0.5, 0.2, 0.21, 2.0), 1),     # wide beside narrow, 0.21 < 0.22
    (pair(M1, 0.2, 0.5, 0.21, 2.0), 1),     # the other order
    (pair(M1, 0.5, 0.2, 0.22, 2.0), 0),
    (pair(M1, 0.3, 0.3, 0.20, 2.0), 0),     # 0.3 um is not wider than 0.3 um
    (pair(M1, 0.31, 0.2, 0.20, 2.0), 1),
    (pair(M1, 0.5, 0.5, 0.20, 0.9), 0),     # run under 1 um
    (pair(M1, 0.5, 0.5, 0.20, 1.2), 1),
    (pair(M1, 11, 11, 0.5, 11), 1),         # 0.6 um beside wide, long lines
    (pair(M1, 11, 11, 0.6, 11), 0),
    (pair(M2, 0.5, 0.2, 0.23, 2.0), 1),
    (pair(M2, 0.5, 0.2, 0.24, 2.0), 0),
    (pair(M2, 0.39, 0.39, 0.23, 2.0), 0),   # 0.39 um is not wider than 0.39 um
    (pair(layers.METAL["Metal5"], 0.5, 0.2, 0.23, 2.0), 1),
    (pair(TM2, 6, 6, 4.0, 60), 1),
    (pair(TM2, 6, 6, 5.0, 60), 0),
    (pair(TM2, 6, 6, 4.0, 40), 0),          # run under 50 um
])
def test_metal_space(tmp_path, case, expected):
    rc, figures, out = run("metal_space.py", draw(tmp_path / "m.gds", case))
    assert figures["metal_space_violations"] == expected and rc == expected, out


def test_metal_space_one_u_shaped_line(tmp_path):
    # the notch of one wide line is a space too
    shapes = [(M1, (0, 0, 3, 0.5)), (M1, (0, 0, 0.5, 1.2)), (M1, (0, 0.7, 3, 1.2))]
    rc, figures, out = run("metal_space.py", draw(tmp_path / "u.gds", shapes))
    assert rc == 1, out


# INPUTS

@pytest.mark.parametrize("script", ["lu_b.py", "metal_space.py"])
def test_missing_layout_fails(tmp_path, script):
    rc, figures, out = run(script, tmp_path / "none.gds")
    assert rc == 2 and figures == {}, out


@pytest.mark.parametrize("script", ["lu_b.py", "metal_space.py"])
def test_garbled_layout_fails(tmp_path, script):
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"\x00\x06\x00\x02\x02\x58garbage")
    rc, figures, out = run(script, bad)
    assert rc == 2 and figures == {}, out


@pytest.mark.parametrize("script", ["lu_b.py", "metal_space.py"])
def test_unknown_top_cell_fails(tmp_path, script):
    gds = draw(tmp_path / "a.gds", n_plus(0, 0, 2, 2) + tie(5, 0))
    rc, figures, out = run(script, gds, "nocell")
    assert rc == 2 and figures == {}, out
