import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure as m  # noqa: E402

TITLE = ("trimsweep: box TC and least-squares slope per trim code, -40..125 C "
         "(rows trim_step, trim_monotonic, trim_cover)")


def nominal(env):
    runs = [m.Run("sweep_c%02d" % c, c, m.GRID_5C) for c in m.CODES]
    sweeps, _ = m.simulate(env, "trimsweep", TITLE, runs)
    by_code = {sw.code: sw for sw in sweeps.values()}
    slopes = {c: m.slope_ppm(sw.temps, sw.vref) for c, sw in by_code.items()}
    tcs = {c: m.box_tc_ppm(sw.temps, sw.vref) for c, sw in by_code.items()}
    tc, code = m.best_tc(tcs)
    step_min, step_max = m.step_range_ppm(slopes)
    icore = [i for sw in by_code.values() for i in sw.icore]
    return [
        ("lsb_ppm", m.lsb_ppm(slopes)),
        ("reversals", m.reversals(slopes)),
        ("best_tc_ppm", tc),
        ("best_code", code),
        ("step_min_ppm", step_min),
        ("step_max_ppm", step_max),
        ("slope0_ppm", slopes[0]),
        ("slope16_ppm", slopes[16]),
        ("slope31_ppm", slopes[31]),
        ("icore_min_ua", min(icore) * 1e6),
        ("icore_max_ua", max(icore) * 1e6),
    ]


def sample(env):
    _, _, _, second = m.run_procedure_then(
        env, "trimsweep", TITLE,
        lambda c: [m.Run("sweep_c%02d" % k, k, m.GRID_15C) for k in m.sample_codes(c)])
    tcs = {sw.code: m.box_tc_ppm(sw.temps, sw.vref)
           for name, sw in second.items() if name.startswith("sweep_")}
    tc, code = m.best_tc(tcs)
    return [("best_tc_ppm", tc), ("best_code", code)]


def measure(env):
    return sample(env) if env.seed else nominal(env)


if __name__ == "__main__":
    sys.exit(m.bench_main("trimsweep", measure))
