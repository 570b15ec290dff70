import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure as m  # noqa: E402

TITLE = ("trim: production trim code from VREF at -40 and 125 C, codes 0 and 31, then box TC "
         "-40..125 C at that code (rows tc_typ, tc_trimmed, tc_trimmed_30)")


def measure(env):
    x, code, first, second = m.run_procedure_then(
        env, "trim", TITLE, lambda c: [m.Run("sweep_c%02d" % c, c, m.GRID_5C)])
    sweep = second["sweep_c%02d" % code]
    # The trimmed curve itself, for `make` (the main job) and the datasheet: T (C) and VREF (V).
    (env.workdir / "trim_curve.txt").write_text(
        "# VREF against temperature at the procedure's code %d (%s)\n" % (code, env.corner)
        + "".join("%g %.6f\n" % (t, v) for t, v in zip(sweep.temps, sweep.vref)))
    icore = [i for sw in list(first.values()) + list(second.values()) for i in sw.icore]
    return [
        ("code", code),
        ("code_unclamped", x),
        ("box_tc_ppm", m.box_tc_ppm(sweep.temps, sweep.vref)),
        ("icore_min_ua", min(icore) * 1e6),
        ("icore_max_ua", max(icore) * 1e6),
    ]


if __name__ == "__main__":
    sys.exit(m.bench_main("trim", measure))
