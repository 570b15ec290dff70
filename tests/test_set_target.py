import pytest

from model import set_target as st
from model.yield_report import YieldError

PROC = "T1 = -40.0\nTARGET_PPM = 0.0\nT2 = 125.0\n"


def test_target_written_from_log():
    text = st.set_target("best_code = 13\ntarget_ppm = 14.567\n", PROC, "log")
    assert "TARGET_PPM = 14.57  # written by" in text
    assert text.startswith("T1 = -40.0\n") and text.endswith("T2 = 125.0\n")


def test_negative_target_keeps_its_sign():
    assert "TARGET_PPM = -3.20" in st.set_target("target_ppm = -3.2\n", PROC, "log")


@pytest.mark.parametrize("log", ["best_code = 13\n", "target_ppm = x\n", ""])
def test_log_without_target_fails(log):
    with pytest.raises(YieldError):
        st.set_target(log, PROC, "log")


def test_procedure_without_one_target_line_fails():
    with pytest.raises(YieldError):
        st.set_target("target_ppm = 1\n", "T1 = -40.0\n", "log")


def test_main_on_files(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("target_ppm = 9.5\n")
    proc = tmp_path / "procedure.py"
    proc.write_text(PROC)
    assert st.main([str(log), "--procedure", str(proc)]) == 0
    assert "TARGET_PPM = 9.50" in proc.read_text()
    assert st.main([str(tmp_path / "none.log"), "--procedure", str(proc)]) == 1
