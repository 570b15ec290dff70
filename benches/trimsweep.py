import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure as m  # noqa: E402

TITLE = ("trimsweep: box TC and least-squares slope per trim code, -40..125 C "
         "(rows trim_step, trim_monotonic, trim_cover)")


def nominal(env):
    runs = [m.Run("sweep_c%02d" % c, c, m.GRID_5C) for c in m.CODES]
    sweeps, _, _ = m.simulate(env, "trimsweep", TITLE, runs)
    by_code = {sw.code: sw for sw in sweeps.values()}
    slopes = {c: m.slope_ppm(sw.temps, sw.vref) for c, sw in by_code.items()}
    tcs = {c: m.box_tc_ppm(sw.temps, sw.vref) for c, sw in by_code.items()}
    tc, code = m.best_tc(tcs)
    residual, residual_code = m.residual_tc({c: (sw.temps, sw.vref) for c, sw in by_code.items()})
    step_min, step_max = m.step_range_ppm(slopes)
    (env.workdir / "slopes.txt").write_text(
        "# code slope_ppm box_tc_ppm (%s)\n" % env.corner
        + "".join("%d %.4f %.4f\n" % (c, slopes[c], tcs[c]) for c in m.CODES))
    icore = [i for sw in by_code.values() for i in sw.icore]
    return [
        ("lsb_ppm", m.lsb_ppm(slopes)),
        ("reversals", m.reversals(slopes)),
        ("best_tc_ppm", tc),
        ("best_code", code),
        ("residual_tc_ppm", residual),
        ("residual_code", residual_code),
        ("step_min_ppm", step_min),
        ("step_max_ppm", step_max),
        ("slope0_ppm", slopes[0]),
        ("slope16_ppm", slopes[16]),
        ("slope31_ppm", slopes[31]),
        ("icore_min_ua", min(icore) * 1e6),
        ("icore_max_ua", max(icore) * 1e6),
    ]


def sample(env):
    def runs(code, code0):
        codes = sorted(set(m.sample_codes(code)) | {code0})
        return [m.Run("sweep_c%02d" % k, k, m.GRID_15C) for k in codes]

    _, proc_code, first, second = m.run_procedure_then(env, "trimsweep", TITLE, runs)
    _, code0 = m.procedure(first["proc_c00"], first["proc_c31"], 0.0)
    tcs = {sw.code: m.box_tc_ppm(sw.temps, sw.vref)
           for name, sw in second.items() if name.startswith("sweep_")}
    tc, code = m.best_tc(tcs)
    return [("best_tc_ppm", tc), ("best_code", code),
            ("proc_code", proc_code), ("proc_tc_ppm", tcs[proc_code]),
            ("chord0_code", code0), ("chord0_tc_ppm", tcs[code0])]


def measure(env):
    return sample(env) if env.seed else nominal(env)


if __name__ == "__main__":
    sys.exit(m.bench_main("trimsweep", measure))
