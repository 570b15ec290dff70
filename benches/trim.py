import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure as m  # noqa: E402

TITLE = ("trim: production trim code from VREF at codes 0 and 31 at the tester temperatures, then "
         "box TC -40..125 C at that code and at the zero-chord code (rows tc_typ, tc_trimmed, "
         "tc_trimmed_30)")


def measure(env):
    def runs(code, code0):
        return [m.Run("sweep_c%02d" % c, c, m.GRID_5C) for c in sorted({code, code0})]

    x, code, first, second = m.run_procedure_then(env, "trim", TITLE, runs)
    _, code0 = m.procedure(first["proc_c00"], first["proc_c31"], 0.0)
    sweep = second["sweep_c%02d" % code]
    sweep0 = second["sweep_c%02d" % code0]

    # trimmed curve, for `make` and the datasheet
    (env.workdir / "trim_curve.txt").write_text(
        "# VREF against temperature at the procedure's code %d (%s)\n" % (code, env.corner)
        + "".join("%g %.6f\n" % (t, v) for t, v in zip(sweep.temps, sweep.vref)))
    icore = [i for sw in list(first.values()) + list(second.values()) for i in sw.icore]
    return [
        ("code", code),
        ("code_unclamped", x),
        ("box_tc_ppm", m.box_tc_ppm(sweep.temps, sweep.vref)),
        ("chord0_code", code0),
        ("chord0_tc_ppm", m.box_tc_ppm(sweep0.temps, sweep0.vref)),
        ("icore_min_ua", min(icore) * 1e6),
        ("icore_max_ua", max(icore) * 1e6),
    ]


if __name__ == "__main__":
    sys.exit(m.bench_main("trim", measure))
