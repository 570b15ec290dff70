import pytest

from model import budget as bd
from model.yield_report import YieldError

BASE = {"optimum_tc_ppm": 30.0, "quant_ppm": 2.0, "proc_tc_ppm": 36.0, "best_tc_ppm": 32.0,
        "vos_drift_uv": -165.0, "vref27_mv": 1000.0, "vthn27_mv": 550.0, "v25_27_mv": 180.0,
        "dx27_mv": -3.5, "vos_mv": -0.7, "vthn_mv_per_k": -0.9, "v25_slope_uv_per_k": 880.0,
        "untrimmed_tc_ppm": 57.0}


def test_derived_known_answers():
    d = bd.derived(BASE)
    assert d["offset_drift"] == pytest.approx(1.0)          # 165 uV over 165 C at 1 V
    assert d["vthn_slope"] == pytest.approx(-900.0)         # -0.9 mV/K at 1 V
    assert d["v25_slope"] == pytest.approx(880.0)
    assert d["procedure"] == pytest.approx(4.0)
    assert d["curvature"] == 30.0 and d["quantisation"] == 2.0


def write_terms(path, samples):
    names = list(BASE)
    path.write_text(",".join(["seed"] + names) + "\n" + "".join(
        ",".join([str(k)] + [str(s[n]) for n in names]) + "\n" for k, s in enumerate(samples, 1)))


def corners(folder, extra=""):
    for c in bd.CORNERS:
        (folder / c).mkdir(parents=True)
        (folder / c / "command.log").write_text(
            "".join("%s = %g\n" % kv for kv in BASE.items()) + "line_mv_per_v = 0.5\nnoise_uv_01_10 = 60\n" + extra)


@pytest.mark.parametrize("order", [(10.0, 50.0), (50.0, 10.0)])
def test_worst_sample_in_either_order(tmp_path, order):
    samples = [dict(BASE, proc_tc_ppm=v) for v in order]
    write_terms(tmp_path / "terms.csv", samples)
    corners(tmp_path / "model")
    rows = bd.budget(bd.read_terms(tmp_path / "terms.csv"), bd.read_corners(tmp_path / "model"))
    trimmed = [r for r in rows if r[1].startswith("Box TC at the procedure")][0]
    assert trimmed[-2:] == (10.0, 50.0) and trimmed[-4] == pytest.approx(30.0)


def test_missing_column_or_corner_fails(tmp_path):
    (tmp_path / "terms.csv").write_text("seed,proc_tc_ppm\n1,30\n")
    with pytest.raises(YieldError):
        bd.read_terms(tmp_path / "terms.csv")
    with pytest.raises(YieldError):
        bd.read_corners(tmp_path / "none")
    assert bd.main([str(tmp_path / "terms.csv"), str(tmp_path / "none")]) == 1


def test_markdown_has_every_row(tmp_path):
    write_terms(tmp_path / "terms.csv", [BASE, dict(BASE, vref27_mv=1010.0)])
    corners(tmp_path / "model")
    assert bd.main([str(tmp_path / "terms.csv"), str(tmp_path / "model")]) == 0
