import pytest

from model import yield_report as yr


def sample(folder, seed, proc, chord0, best, corner="tt", extra=""):
    run = folder / ("%s_sample_%d" % (corner, seed))
    run.mkdir(parents=True)
    (run / "command.log").write_text(
        "proc_code = 14\nproc_tc_ppm = %g\nbest_tc_ppm = %g\nchord0_code = 13\nchord0_tc_ppm = %g\n%s"
        % (proc, best, chord0, extra))


def test_parse_figures_reads_name_value_lines():
    text = "note: a line of words\nproc_tc_ppm = 31.5\nbest_code = 13\n"
    assert yr.parse_figures(text, "x") == {"proc_tc_ppm": 31.5, "best_code": 13.0}


@pytest.mark.parametrize("text", ["a = 1\na = 2\n", "a = nan\n", "a = 3x\n"])
def test_parse_figures_rejects_garbled(text):
    with pytest.raises(yr.YieldError):
        yr.parse_figures(text, "x")


def test_summary_known_answers(tmp_path):
    sample(tmp_path, 1, 25.0, 40.0, 25.0)
    sample(tmp_path, 2, 65.0, 70.0, 50.0)
    sample(tmp_path, 3, 35.0, 30.0, 30.0)
    sample(tmp_path, 4, 20.0, 20.0, 20.0, corner="ss")     # another corner: left out
    samples, failed = yr.collect(tmp_path, "tt")
    assert sorted(samples) == [1, 2, 3] and failed == []
    s = yr.summary(samples)
    assert s["samples"] == 3
    assert s["proc_yield60"] == pytest.approx(2 / 3)
    assert s["proc_yield30"] == pytest.approx(1 / 3)
    assert s["chord0_yield30"] == pytest.approx(1 / 3)      # 30.0 meets 30, 40 and 70 do not
    assert s["proc_worst"] == 65.0 and s["chord0_worst"] == 70.0
    assert s["proc_gain_mean"] == pytest.approx((15 + 5 - 5) / 3)
    assert s["proc_is_best"] == pytest.approx(1 / 3)


def test_worst_found_in_either_order(tmp_path):
    for order in ((10.0, 50.0), (50.0, 10.0)):
        folder = tmp_path / ("o%d" % order[0])
        sample(folder, 1, order[0], order[0], order[0])
        sample(folder, 2, order[1], order[1], order[1])
        assert yr.summary(yr.collect(folder, "tt")[0])["proc_worst"] == 50.0


def test_sample_without_figures_is_listed_and_fails(tmp_path, capsys):
    sample(tmp_path, 1, 25.0, 40.0, 25.0)
    (tmp_path / "tt_sample_2").mkdir()
    (tmp_path / "tt_sample_2" / "command.log").write_text("model: FAILED: ngspice exited 1\n")
    samples, failed = yr.collect(tmp_path, "tt")
    assert list(samples) == [1] and failed == [2]
    rc = yr.main([str(tmp_path), "--csv", str(tmp_path / "s.csv"), "--terms", str(tmp_path / "t.csv")])
    assert rc == 1
    assert "failed_samples = 1" in capsys.readouterr().out
    assert (tmp_path / "s.csv").read_text().splitlines()[0] == "seed,proc_code,proc_tc_ppm,best_tc_ppm"


def test_missing_folder_fails(tmp_path):
    assert yr.main([str(tmp_path / "none"), "--csv", str(tmp_path / "s.csv")]) == 1
    with pytest.raises(yr.YieldError):
        yr.collect(tmp_path, "tt")
