import shutil
import struct
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import plots  # noqa: E402

CASES = ROOT / "tests" / "cases" / "plots"     # made-up inputs, see its README.md
PNGS = ("plot_vref_t.png", "plot_slope_code.png", "plot_startup.png", "plot_psrr.png",
        "plot_loop.png", "plot_yield.png", "plot_noise.png")
LIMITS = plots.read_limits()
STARTUP_HOT_1M = "spec/startup/tt_temp_125_tramp_1m/startup.txt"

# input file, the plot that reads it, its PNG
INPUTS = [
    ("spec/model/tt/model_vref.txt", "vref_t", "plot_vref_t.png"),
    ("spec/trim/tt/trim_curve.txt", "vref_t", "plot_vref_t.png"),
    ("spec/trimsweep/tt/slopes.txt", "slope_code", "plot_slope_code.png"),
    ("spec/model/tt/model_slopes.txt", "slope_code", "plot_slope_code.png"),
    (STARTUP_HOT_1M, "startup", "plot_startup.png"),
    ("spec/psrr/tt/psrr.txt", "psrr", "plot_psrr.png"),
    ("spec/loop/tt_cload_10p/loop.txt", "loop", "plot_loop.png"),
    ("samples.csv", "yield", "plot_yield.png"),
    ("spec/model/tt/noise_density.txt", "noise", "plot_noise.png"),
    ("spec/loop/tt_cload_100p/cells.spice", "loop", "plot_loop.png"),
]


@pytest.fixture
def cases(tmp_path):
    copy = tmp_path / "cases"
    shutil.copytree(CASES, copy)
    return copy


def run(cases, out, only=None):
    argv = [str(cases / "spec"), "--yield", str(cases / "samples.csv"), "--out", str(out)]
    return plots.main(argv + (["--only", only] if only else []))


def png_size(path):
    head = path.read_bytes()[:24]
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


def edit(path, change):
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(change(lines)))


# ---- PLOTS WRITTEN -------------------------------------------------------------------------

def test_every_plot_written_small(cases, tmp_path):
    out = tmp_path / "out"
    assert run(cases, out) == 0
    for name in PNGS:
        path = out / name
        assert png_size(path) == (640, 420)
        assert path.stat().st_size < 60_000, name


def test_command_line_exits_non_zero_naming_the_file(cases, tmp_path):
    (cases / STARTUP_HOT_1M).unlink()
    p = subprocess.run([sys.executable, str(ROOT / "doc" / "plots.py"), str(cases / "spec"),
                        "--only", "startup,psrr", "--out", str(tmp_path / "out")],
                       capture_output=True, text=True, timeout=120)
    assert p.returncode == 1
    assert str(cases / STARTUP_HOT_1M) in p.stderr
    assert not (tmp_path / "out" / "plot_startup.png").exists()
    assert (tmp_path / "out" / "plot_psrr.png").exists()


# ---- MISSING AND GARBLED INPUTS ------------------------------------------------------------

@pytest.mark.parametrize("rel, plot, png", INPUTS)
def test_missing_input_named(cases, tmp_path, capsys, rel, plot, png):
    (cases / rel).unlink()
    assert run(cases, tmp_path / "out", plot) == 1
    assert str(cases / rel) in capsys.readouterr().err
    assert not (tmp_path / "out" / png).exists()


def drop_column(lines):
    return lines[:5] + [" ".join(lines[5].split()[:-1]) + "\n"] + lines[6:]


def word_for_number(lines):
    return lines[:3] + [lines[3].replace(lines[3].split()[1], "x", 1)] + lines[4:]


def nan_value(lines):
    return lines[:4] + [lines[4].split()[0] + " nan\n"] + lines[5:]


def without_code_16(lines):
    return [ln for ln in lines if ln.startswith("#") or ln.split()[1] != "16"]


def without_code_7(lines):
    return [ln for ln in lines if ln.split()[0] != "7"]


def short_of_125_c(lines):
    return lines[:-1]


def before_ramp_end(lines):
    return [ln for ln in lines if not ln.split()[0][0].isdigit() or float(ln.split()[0]) < 1e-3]


def repeated_row(lines):
    return lines[:6] + [lines[5]] + lines[6:]


def renamed_vector(lines):
    return [lines[0].replace("tmag", "vdb")] + lines[1:]


def header_only(lines):
    return lines[:1]


def csv_header(lines):
    return ["seed,code,tc\n"] + lines[1:]


def csv_short_row(lines):
    return lines[:3] + [lines[3].rsplit(",", 1)[0] + "\n"] + lines[4:]


def cells_without_subcircuit(lines):
    return [ln for ln in lines if ln.startswith("*")]


GARBLED = [
    ("spec/model/tt/model_vref.txt", "vref_t", word_for_number, "not a number"),
    ("spec/model/tt/model_vref.txt", "vref_t", without_code_16, "no rows at code 16"),
    ("spec/trim/tt/trim_curve.txt", "vref_t", short_of_125_c, "not -40..125 C"),
    ("spec/trimsweep/tt/slopes.txt", "slope_code", without_code_7, "missing [7]"),
    ("spec/model/tt/model_slopes.txt", "slope_code", header_only, "no data rows"),
    (STARTUP_HOT_1M, "startup", drop_column, "2 columns where 3 are due"),
    (STARTUP_HOT_1M, "startup", before_ramp_end, "before the"),
    ("spec/psrr/tt/psrr.txt", "psrr", header_only, "no data rows"),
    ("spec/loop/tt_cload_10p/loop.txt", "loop", renamed_vector, "are due"),
    ("spec/loop/tt_cload_10p/loop.txt", "loop", repeated_row, "not strictly increasing"),
    ("spec/model/tt/noise_density.txt", "noise", nan_value, "NaN"),
    ("samples.csv", "yield", csv_header, "header"),
    ("samples.csv", "yield", csv_short_row, "3 columns where 4 are due"),
    ("spec/psrr/tt/cells.spice", "psrr", cells_without_subcircuit, "no subcircuit"),
]


@pytest.mark.parametrize("rel, plot, change, message", GARBLED,
                         ids=["%s-%s" % (Path(g[0]).name, g[2].__name__) for g in GARBLED])
def test_garbled_input_named(cases, tmp_path, capsys, rel, plot, change, message):
    edit(cases / rel, change)
    assert run(cases, tmp_path / "out", plot) == 1
    err = capsys.readouterr().err
    assert str(cases / rel) in err and message in err, err
    assert not list((tmp_path / "out").glob("*.png"))


def test_a_run_folder_without_its_data_fails(cases, tmp_path, capsys):
    (cases / "spec" / "loop" / "tt_cload_33p" / "loop.txt").unlink()
    assert run(cases, tmp_path / "out", "loop") == 1
    assert str(cases / "spec" / "loop" / "tt_cload_33p" / "loop.txt") in capsys.readouterr().err


@pytest.mark.parametrize("folder", ["startup/tt_temp_125_tramp_1m", "loop/tt_cload_33p", "psrr/tt"])
def test_a_run_the_rows_hold_must_be_there(cases, tmp_path, capsys, folder):
    shutil.rmtree(cases / "spec" / folder)
    assert run(cases, tmp_path / "out", folder.split("/")[0]) == 1
    assert str(cases / "spec" / folder) + ": missing" in capsys.readouterr().err


def test_runs_the_rows_hold():
    assert plots.expected_runs(LIMITS, "startup", "tt") == [
        {"temp": t, "tramp": r} for r in ("10u", "1m") for t in ("-40", "125")]
    assert plots.expected_runs(LIMITS, "loop", "tt") == [{"cload": c} for c in ("10p", "33p", "100p")]
    assert plots.expected_runs(LIMITS, "psrr", "tt") == [{}]


# ---- CAPTIONS ------------------------------------------------------------------------------

def test_caption_from_the_run_folders(cases):
    note = plots.source(plots.runs(cases / "spec", "startup", "tt", LIMITS))
    assert note.startswith("bench startup at tt_temp_-40_tramp_10u and ")
    assert "core extracted by the project" in note and "buf as schematic" in note
    assert plots.source(plots.runs(cases / "spec", "psrr", "tt", LIMITS)).startswith("bench psrr at tt, 3.3 V, 27 C;")


def test_caption_names_a_schematic_core(cases):
    cells = cases / "spec" / "psrr" / "tt" / "cells.spice"
    edit(cells, lambda lines: [ln for ln in lines if "extracted" not in ln])
    assert plots.source(plots.runs(cases / "spec", "psrr", "tt", LIMITS)).endswith("core, buf as schematics")


def test_runs_on_different_netlists_fail(cases):
    edit(cases / "spec" / "loop" / "tt_cload_10p" / "cells.spice",
         lambda lines: [ln for ln in lines if "extracted" not in ln])
    with pytest.raises(plots.PlotError, match="different netlists"):
        plots.source(plots.runs(cases / "spec", "loop", "tt", LIMITS))


def test_run_folder_names():
    assert plots.run_params("tt", "tt") == {}
    assert plots.run_params("tt_temp_-40_tramp_10u", "tt") == {"temp": "-40", "tramp": "10u"}
    assert plots.run_params("tt_sample_3", "tt") == {"sample": "3"}
    assert plots.run_params("ss_cload_10p", "tt") is None
    assert plots.run_params("ttx", "tt") is None


def test_mismatch_samples_are_left_out(cases):
    shutil.copytree(cases / "spec" / "psrr" / "tt", cases / "spec" / "psrr" / "tt_sample_1")
    assert [r.name for r, _ in plots.runs(cases / "spec", "psrr", "tt", LIMITS)] == ["tt"]


def test_spice_numbers():
    assert plots.spice_number("10u") == pytest.approx(10e-6)
    assert plots.spice_number("1m") == pytest.approx(1e-3)
    assert plots.spice_number("100p") == pytest.approx(100e-12)
    assert plots.spice_number("2meg") == pytest.approx(2e6)
    with pytest.raises(plots.PlotError):
        plots.spice_number("ten")
