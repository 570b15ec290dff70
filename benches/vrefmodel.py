import math
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(1, str(ROOT / "benches"))
import measure as m  # noqa: E402
from model.blocks import ModelError, fit_bias, fit_sum, fit_buffer, fit_line  # noqa: E402
from model.vref import Model, vrefc  # noqa: E402
from model.noise import vref_noise  # noqa: E402

TITLE = "model: block runs of alcvtref for its Python model (row model_fit and the model rows)"

CIRCUIT_CODES = (0, 16, 31)
UNTRIMMED_CODE = 16     # mid-code: the untrimmed spread, line and noise
LINE_CODE = 16
LINE_TEMP = 27.0
LINE_SWEEP = "27 27 1"
LINE_VDD = (3.0, 3.6)
LINE_TAGS = ("vlow", "vhigh")
SUPPLY = "v(vsup)"     # what the line decks' sources follow
SUM_LEVELS = (0.0, 0.25, 0.5, 0.75, 1.0)    # I25 from below r(0) Iref to above r(31) Iref
RATIO_MARGIN = 0.01
IGP_TOL_V = 20e-3       # vsum's IGP diode against its copy in the bias block
VOS_MAX_V = 20e-3       # a buffer offset past this is a railed or broken run

# probes: the bias block's own nets; vsum's PB copy reads the core current, as in the whole
# circuit, from the bias block's PB and PC
BIAS_VECTORS = ("v(vthn)", "v(n2)", "v(pb)", "v(pc)", "v(pr)", "v(igp)", "i(viref)", "i(vi25)", "i(vigp)") \
    + tuple("v(%s)" % n for n in m.PIN_SOURCES)
SUM_ICORE = "@n.xsum.xmpf.nsg13_hv_pmos[ids]"
SUM_VECTORS = ("v(x)", "v(vrefc)", "v(igp)", SUM_ICORE)
BUF_VECTORS = ("v(vref)", "v(inp)")


@dataclass(frozen=True)
class BlockRun:
    name: str
    alters: tuple       # control lines ahead of its sweep
    sweep: str          # dc temp start stop step
    temps: tuple        # rising, as the run must return them


def pins(code, supply="$&vddv"):
    return tuple("alter V%s dc = %s" % (n[:-1], supply if b else "0")
                 for n, b in zip(m.PIN_SOURCES, m.bits(code)))


def pwl(var, xs, ys):
    """B-source pwl() of var through the points (xs rising)"""
    pairs = ", ".join("%.12g, %.12g" % (x, y) for x, y in zip(xs, ys))
    return "pwl(%s, %s)" % (var, pairs)


def temp_runs(name, alters):
    return BlockRun(name, tuple(alters), m.dc_args(m.SIM_GRID), m.SIM_GRID)


def line_runs(name, alters_of):
    return [BlockRun("%s_%s" % (name, tag), tuple(alters_of(v)), LINE_SWEEP, (LINE_TEMP,))
            for tag, v in zip(LINE_TAGS, LINE_VDD)]


# ---- DECK AND RUN ------------------------------------------------------------------------

def block_deck(title, env, body, runs, vectors):
    lines = ["* " + title,
             '.include "%s"' % env.header,
             '.include "%s"' % env.netlist,
             "Vsup vsup 0 {vdd}",
             "Rsup vsup vdd_ic 1",
             # 1 fF on every node for ngspice's transient operating point: the inner nodes of the
             # extractor's series units have next to none, and it stopped there (failures.md 53).
             # The blocks are run at DC alone.
             ".options cshunt=1e-15"]
    lines += list(body)
    lines += [".control",
              "set num_threads=1",
              "option numdgt=12",
              "set wr_singlescale",
              "set wr_vecnames",
              "save " + " ".join(vectors),
              "let vddv = @vsup[dc]",
              'echo "%s $&vddv"' % m.VDD_MARK]
    # No reset between runs: every dc still starts from its own operating point, while reading
    # the bias block's netlist again costs a third of a second a code.
    for run in runs:
        lines += ["* " + run.name, "destroy all"]
        lines += list(run.alters)
        lines += ["dc temp " + run.sweep, "wrdata %s.txt %s" % (run.name, " ".join(vectors))]
    lines += ['echo "%s"' % m.END_MARK, ".endc", ".end", ""]
    return "\n".join(lines)


def read_run(path, run, vectors):
    """{vector: values} of one run, in rising temperature, with every point of its grid"""
    if not path.is_file():
        raise m.MeasureError("%s: ngspice wrote no points" % path.name)
    cols = m.parse_wrdata(path.read_text(), vectors, path.name)
    if len(cols[0]) > 1 and cols[0][0] > cols[0][-1]:
        cols = [list(reversed(c)) for c in cols]
    temps = cols[0]
    if len(temps) != len(run.temps) or any(abs(a - b) > m.TEMP_TOL_C for a, b in zip(temps, run.temps)):
        raise m.MeasureError("%s: temperatures %s where %s are due" % (path.name, temps, list(run.temps)))
    out = dict(zip(vectors, cols[1:]))
    for v, values in out.items():
        if not all(math.isfinite(x) for x in values):
            raise m.MeasureError("%s: NaN or infinite value in %s" % (path.name, v))
    return out


def simulate_blocks(env, deck_name, title, body, runs, vectors):
    for run in runs:
        (env.workdir / (run.name + ".txt")).unlink(missing_ok=True)
    log = m.run_ngspice(env.workdir, deck_name, block_deck(title, env, body, runs, vectors))
    m.check_log(log)
    vdd = m.parse_vdd(log)
    if abs(vdd - env.vdd) > 1e-6:
        raise m.MeasureError("%s: deck's vdd %g V is not SIGNOFF_VDD %g V" % (deck_name, vdd, env.vdd))
    return {run.name: read_run(env.workdir / (run.name + ".txt"), run, vectors) for run in runs}


def check_pins(name, result, code, supply):
    for n, b in zip(m.PIN_SOURCES, m.bits(code)):
        if any(abs(v - supply * b) > m.PIN_TOL_V for v in result["v(%s)" % n]):
            raise m.MeasureError("%s: trim pin source %s is not at code %d" % (name, n, code))


def check_window(name, result, temps, corner):
    for t, i in zip(temps, result[SUM_ICORE]):
        lo, hi = m.icore_window_a(corner, t)
        if not lo <= i <= hi:
            raise m.MeasureError("%s at %g C: core current %.4g A outside %.4g..%.4g A" % (name, t, i, lo, hi))


# ---- BIAS BLOCK --------------------------------------------------------------------------
# core + startup + v25gen; I25 into a source at a VREFC-like voltage, Iref read in series with
# IREF, and IGP loaded by a copy of vsum's gate-chain diode MPGD (its sizes typed in below);
# IGP_TOL_V checks the copy against vsum's own diode in the sum block.

BIAS_BODY = [
    # MF (DF, X) follows into 1 Mohm, about its own current; its copy in the sum block is the one
    # that counts
    "xcore vdd_ic 0 pb pc n2 vthn sen irefc i25 vdd_ic xf t4 t3 t2 t1 t0 core",
    "Rxf xf 0 1meg",
    "Viref irefc iref 0",
    "xsu vdd_ic 0 pb pc sen startup",
    "xv25 vdd_ic 0 pb pc iref igps pr v25gen",
    "Vi25 i25 0 0.7",
    "Vigp igp igps 0",
    "XMPGD igp igp vdd_ic vdd_ic sg13_hv_pmos w=16u l=4u ng=4 m=1",
] + [line for n in m.PIN_SOURCES for line in ("V%s %s 0 0" % (n[:-1], n), "R%s %s %s 10k" % (n[:-1], n, n[:-1]))]


def bias_block(env):
    runs = [temp_runs("bias_c%02d" % c, pins(c)) for c in m.CODES]
    runs += line_runs("bias_line", lambda v: ("alter Vsup dc = %g" % v,) + pins(LINE_CODE, "%g" % v))
    out = simulate_blocks(env, "model_bias", TITLE + ": bias block", BIAS_BODY, runs, BIAS_VECTORS)
    for c in m.CODES:
        check_pins("bias_c%02d" % c, out["bias_c%02d" % c], c, env.vdd)
    for tag, v in zip(LINE_TAGS, LINE_VDD):
        check_pins("bias_line_" + tag, out["bias_line_" + tag], LINE_CODE, v)

    def table(result):
        return {"vthn": result["v(vthn)"], "iref": result["i(viref)"], "i25": result["i(vi25)"],
                "pb": result["v(pb)"], "pc": result["v(pc)"], "n2": result["v(n2)"], "pr": result["v(pr)"],
                "igp": result["i(vigp)"]}

    bias = fit_bias(m.SIM_GRID, {c: table(out["bias_c%02d" % c]) for c in m.CODES})
    line = [{k: v[0] for k, v in table(out["bias_line_" + tag]).items()} for tag in LINE_TAGS]
    igp_v = [sum(out["bias_c%02d" % c]["v(igp)"][k] for c in m.CODES) / len(m.CODES) for k in range(len(m.SIM_GRID))]
    return bias, line, igp_v


# ---- SUM BLOCK ---------------------------------------------------------------------------

def sum_body(temps, pb, pc, n2, igp, i25_low, i25_span, var="temper"):
    return [
        "Bpb pb 0 V = " + pwl(var, temps, pb),
        "Bpc pc 0 V = " + pwl(var, temps, pc),
        "Bn2 n2 0 V = " + pwl(var, temps, n2),
        "Bigp igp 0 I = " + pwl(var, temps, igp),
        "Vlevel level 0 0",
        "Bi25 0 vrefc I = %s + v(level) * %s" % (pwl(var, temps, i25_low), pwl(var, temps, i25_span)),
        "xsum vdd_ic 0 pb pc igp vrefc x df vsum",
        # vsum's replica follower MF, drawn in the core beside M1A: its four segments typed in
        "XMF_1 df n2 f1 0 sg13_hv_nmos w=1.5u l=4u ng=1 m=1",
        "XMF_2 f1 n2 f2 0 sg13_hv_nmos w=1.5u l=4u ng=1 m=1",
        "XMF_3 f2 n2 f3 0 sg13_hv_nmos w=1.5u l=4u ng=1 m=1",
        "XMF_4 f3 n2 x 0 sg13_hv_nmos w=1.5u l=4u ng=1 m=1",
        "xrdy vdd_ic 0 pb igp x hold rdy ready",
    ]


def sum_block(env, bias, bias_line, igp_v):
    temps = bias.temps
    ratios = [bias.ratio(c) for c in m.CODES]
    r_low = [min(r[k] for r in ratios) - RATIO_MARGIN for k in range(len(temps))]
    r_high = [max(r[k] for r in ratios) + RATIO_MARGIN for k in range(len(temps))]
    i25_low = [r * i for r, i in zip(r_low, bias.iref)]
    i25_span = [(h - r) * i for h, r, i in zip(r_high, r_low, bias.iref)]
    body = sum_body(temps, bias.pb, bias.pc, bias.n2, bias.igp, i25_low, i25_span)
    runs = [temp_runs("sum_l%d" % k, ("alter Vlevel dc = %g" % u,)) for k, u in enumerate(SUM_LEVELS)]
    out = simulate_blocks(env, "model_sum", TITLE + ": sum block", body, runs, SUM_VECTORS)
    for run in runs:
        result = out[run.name]
        check_window(run.name, result, temps, env.corner)
        for t, v, p in zip(temps, result["v(igp)"], igp_v):
            if abs(v - p) > IGP_TOL_V:
                raise m.MeasureError("%s at %g C: IGP at %.4f V in vsum, %.4f V in the bias block"
                                     % (run.name, t, v, p))
    i25 = [[lo + u * sp for lo, sp in zip(i25_low, i25_span)] for u in SUM_LEVELS]
    summer = fit_sum(temps, bias.vthn, i25, [out[r.name]["v(x)"] for r in runs],
                     [out[r.name]["v(vrefc)"] for r in runs])
    icore = [i for r in runs for i in out[r.name][SUM_ICORE]]

    # line: the bias block's nets at 3.0 and 3.6 V, I25 at code 16
    column = {k: [b[k] for b in bias_line] for k in bias_line[0]}
    body = sum_body(LINE_VDD, column["pb"], column["pc"], column["n2"], column["igp"],
                    column["i25"], [0.0, 0.0], var=SUPPLY)
    runs = line_runs("sum_line", lambda v: ("alter Vsup dc = %g" % v,))
    out = simulate_blocks(env, "model_sum_line", TITLE + ": sum block, line", body, runs, SUM_VECTORS)
    for run in runs:
        check_window(run.name, out[run.name], run.temps, env.corner)
    x = [out[r.name]["v(x)"][0] for r in runs]
    vrefc = [out[r.name]["v(vrefc)"][0] for r in runs]
    return summer, (x, vrefc), icore


# ---- BUFFER BLOCK ------------------------------------------------------------------------

def buf_body(temps, pr, pc, vin, var="temper"):
    body = ["Bpr pr 0 V = " + pwl(var, temps, pr),
            "Bpc pc 0 V = " + pwl(var, temps, pc)]
    terms = [pwl(var, temps, vin[0])]
    for k, path in enumerate(vin[1:], start=1):
        body.append("Vsel%d sel%d 0 0" % (k, k))
        terms.append("v(sel%d) * %s" % (k, pwl(var, temps, [a - b for a, b in zip(path, vin[0])])))
    body += ["Binp inp 0 V = " + " + ".join(terms),
             "xbuf vdd_ic 0 inp vref vref pr pc 0 vdd_ic buf",
             "Cl vref 0 100p",
             # Newton loses the follower's first stage at a cold start; the solution does not depend on these
             ".nodeset v(xbuf.x)=0.6 v(xbuf.d)=0.9"]
    return body


def check_buffer(name, result, vdd):
    for v, vin in zip(result["v(vref)"], result["v(inp)"]):
        if not m.RAIL_MARGIN_V < v < vdd - m.RAIL_MARGIN_V or abs(v - vin) > VOS_MAX_V:
            raise m.MeasureError("%s: VREF %.6g V against its input %.6g V" % (name, v, vin))


def buffer_block(env, bias, model_vrefc, line_vrefc, bias_line):
    temps = bias.temps
    paths = [[model_vrefc(c, t) for t in temps] for c in CIRCUIT_CODES]
    body = buf_body(temps, bias.pr, bias.pc, paths)
    runs = []
    for k, c in enumerate(CIRCUIT_CODES):
        runs.append(temp_runs("buf_c%02d" % c, ["alter Vsel%d dc = %d" % (j, int(j == k))
                                                 for j in range(1, len(CIRCUIT_CODES))]))
    out = simulate_blocks(env, "model_buf", TITLE + ": buffer block", body, runs, BUF_VECTORS)
    for run in runs:
        check_buffer(run.name, out[run.name], env.vdd)
    buffer = fit_buffer(temps, [out[r.name]["v(inp)"] for r in runs], [out[r.name]["v(vref)"] for r in runs])

    column = {k: [b[k] for b in bias_line] for k in bias_line[0]}
    body = buf_body(LINE_VDD, column["pr"], column["pc"], [line_vrefc], var=SUPPLY)
    runs = line_runs("buf_line", lambda v: ("alter Vsup dc = %g" % v,))
    out = simulate_blocks(env, "model_buf_line", TITLE + ": buffer block, line", body, runs, BUF_VECTORS)
    for run, v in zip(runs, LINE_VDD):
        check_buffer(run.name, out[run.name], v)
    return buffer, [out[r.name]["v(vref)"][0] for r in runs]


# ---- MODEL AND FIGURES -------------------------------------------------------------------

def build_model(env):
    bias, bias_line, igp_v = bias_block(env)
    summer, (line_x, line_vrefc), icore = sum_block(env, bias, bias_line, igp_v)
    buffer, line_vref = buffer_block(env, bias, lambda c, t: vrefc(bias, summer, c, t), line_vrefc, bias_line)
    line = fit_line(LINE_VDD, [b["vthn"] for b in bias_line], line_x, line_vrefc, line_vref)
    return Model(bias, summer, buffer, line), icore


def write_tables(env, model, circuit):
    rows = ["# T_C code model_V circuit_V (%s)" % env.corner]
    for c in CIRCUIT_CODES:
        sweep = circuit[c]
        rows += ["%g %d %.7f %.7f" % (t, c, model.vref(c, t), v) for t, v in zip(sweep.temps, sweep.vref)]
    (env.workdir / "model_vref.txt").write_text("\n".join(rows) + "\n")
    rows = ["# code slope_ppm box_tc_ppm (model, %s)" % env.corner]
    rows += ["%d %.4f %.4f" % (c, model.slope_ppm(c), model.box_tc_ppm(c)) for c in m.CODES]
    (env.workdir / "model_slopes.txt").write_text("\n".join(rows) + "\n")


def circuit_runs(env):
    runs = [m.Run("circuit_c%02d" % c, c, m.GRID_5C) for c in CIRCUIT_CODES]
    sweeps, _, _ = m.simulate(env, "model_circuit", TITLE + ": whole circuit", runs)
    return {sw.code: sw for sw in sweeps.values()}


def max_error(model, circuit):
    """largest |model - circuit| over every code and temperature of the whole-circuit runs, V"""
    return max(abs(model.vref(c, t) - v) for c, sw in circuit.items() for t, v in zip(sw.temps, sw.vref))


def procedure_figures(model):
    """proc_code, proc_tc_ppm, meets60, meets30, and the zero-chord code's; none where the
    procedure finds no code"""
    try:
        _, code = model.procedure_code()
        _, code0 = model.procedure_code(0.0)
    except ModelError as e:
        # a trim that the procedure can't solve is a result, not a failed run: the other figures
        # stand, and the rows on these find no value and fail
        sys.stderr.write("model: no procedure code: %s\n" % e)
        return []
    tc = model.box_tc_ppm(code)
    return [("proc_code", code), ("proc_tc_ppm", tc), ("meets60", int(tc <= 60)), ("meets30", int(tc <= 30)),
            ("chord0_code", code0), ("chord0_tc_ppm", model.box_tc_ppm(code0))]


def figures(model, icore):
    best_tc, best_code = model.best_code()
    optimum_tc, optimum_code = model.optimum()
    out = [
        ("model_reversals", model.reversals()),
        ("lsb_ppm", model.lsb_ppm()),
        ("best_code", best_code),
        ("best_tc_ppm", best_tc),
    ] + procedure_figures(model) + [
        ("optimum_code", optimum_code),
        ("optimum_tc_ppm", optimum_tc),
        ("quant_ppm", best_tc - optimum_tc),
        ("untrimmed_tc_ppm", model.box_tc_ppm(UNTRIMMED_CODE)),
        ("vref27_mv", model.vref(UNTRIMMED_CODE, 27.0) * 1e3),
        ("vthn27_mv", model.vthn(27.0) * 1e3),
        ("v25_27_mv", model.v25(UNTRIMMED_CODE, 27.0) * 1e3),
        ("dx27_mv", model.x_minus_vthn(UNTRIMMED_CODE, 27.0) * 1e3),
        ("vthn_mv_per_k", model.vthn_slope() * 1e3),
        ("v25_slope_uv_per_k", model.v25_slope(16) * 1e6),
        ("vos_mv", model.vos(16, 27.0) * 1e3),
        ("vos_drift_uv", (model.vos(16, 125.0) - model.vos(16, -40.0)) * 1e6),
        ("line_mv_per_v", model.line_sensitivity() * 1e3),
        ("law_miss_uv", max(model.summer.miss_v, model.buffer.miss_v) * 1e6),
        ("icore_min_ua", min(icore) * 1e6),
        ("icore_max_ua", max(icore) * 1e6),
    ]
    return out


def measure(env):
    try:
        model, icore = build_model(env)
        out = figures(model, icore)
        if not env.seed:
            circuit = circuit_runs(env)
            out.append(("max_err_mv", max_error(model, circuit) * 1e3))
            try:
                out.append(("target_ppm", model.target_ppm()))
            except ModelError as e:
                sys.stderr.write("model: no target: %s\n" % e)
            write_tables(env, model, circuit)
            noise = vref_noise(env.header, env.netlist, env.top, env.workdir, UNTRIMMED_CODE, env.corner)
            out += [(k, v) for k, v in noise.items()
                    if k == "op_tran_mv" or k.startswith(("noise_", "density_")) or "_pct_" in k]
    except ModelError as e:
        raise m.MeasureError("model: %s" % e)
    return out


if __name__ == "__main__":
    sys.exit(m.bench_main("model", measure))
