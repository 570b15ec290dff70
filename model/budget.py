import argparse
import csv
import math
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.yield_report import YieldError, parse_figures  # noqa: E402

CORNERS = ("tt", "ss", "ff", "sf", "fs")
BOX_SPAN_C = 165.0
SUPPLY_SPAN_V = 0.6         # 3.0 to 3.6 V
PP_PER_RMS = 6.6            # peak to peak of 0.1..10 Hz noise, 99.9 % of the time
NEEDED = ("optimum_tc_ppm", "quant_ppm", "proc_tc_ppm", "best_tc_ppm", "vos_drift_uv", "vref27_mv",
          "vthn27_mv", "v25_27_mv", "dx27_mv", "vos_mv", "vthn_mv_per_k", "v25_slope_uv_per_k",
          "untrimmed_tc_ppm")


def read_terms(path):
    """[{figure: value}] of terms.csv, one dict a sample; every needed column in every row"""
    if not path.is_file():
        raise YieldError("%s: missing" % path)
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise YieldError("%s: no samples" % path)
    out = []
    for k, row in enumerate(rows, 2):
        try:
            sample = {name: float(row[name]) for name in NEEDED}
        except (KeyError, TypeError, ValueError):
            raise YieldError("%s:%d: a needed column is missing or not a number" % (path, k))
        if not all(math.isfinite(v) for v in sample.values()):
            raise YieldError("%s:%d: NaN or infinite value" % (path, k))
        out.append(sample)
    return out


def read_corners(folder):
    """{corner: figures} of the model bench's nominal runs"""
    out = {}
    for corner in CORNERS:
        log = folder / corner / "command.log"
        if not log.is_file():
            raise YieldError("%s: missing" % log)
        figures = parse_figures(log.read_text(), log)
        for name in NEEDED + ("line_mv_per_v", "noise_uv_01_10"):
            if name not in figures:
                raise YieldError("%s: no %s" % (log, name))
        out[corner] = figures
    return out


def derived(s):
    """terms of one sample or corner that the budget reads, in ppm/C and mV"""
    vref = s["vref27_mv"] * 1e-3
    return {
        "curvature": s["optimum_tc_ppm"],
        "quantisation": s["quant_ppm"],
        "procedure": s["proc_tc_ppm"] - s["best_tc_ppm"],
        "offset_drift": abs(s["vos_drift_uv"]) * 1e-6 / (vref * BOX_SPAN_C) * 1e6,
        "trimmed": s["proc_tc_ppm"],
        "vthn_slope": s["vthn_mv_per_k"] * 1e-3 / vref * 1e6,
        "v25_slope": s["v25_slope_uv_per_k"] * 1e-6 / vref * 1e6,
        "untrimmed": s["untrimmed_tc_ppm"],
        "vthn": s["vthn27_mv"],
        "v25": s["v25_27_mv"],
        "dx": s["dx27_mv"],
        "vos": s["vos_mv"],
        "vref": s["vref27_mv"],
    }


ROWS = (
    ("tc", "curvature", "Residual curvature at the best continuous code", "ppm/C"),
    ("tc", "quantisation", "Trim quantisation (best whole code against the continuous best)", "ppm/C"),
    ("tc", "procedure", "Procedure: its code against the best whole code", "ppm/C"),
    ("tc", "offset_drift", "Buffer offset drift, -40 to 125 C", "ppm/C"),
    ("tc", "trimmed", "Box TC at the procedure's code (the 60 ppm/C row)", "ppm/C"),
    ("untrimmed", "vthn_slope", "Extractor: VTHN slope at 27 C, of VREF", "ppm/C"),
    ("untrimmed", "v25_slope", "V25 slope at 27 C, code 16, of VREF", "ppm/C"),
    ("untrimmed", "untrimmed", "Box TC at code 16, untrimmed", "ppm/C"),
    ("abs", "vthn", "VTHN at 27 C", "mV"),
    ("abs", "v25", "V25 at 27 C, code 16", "mV"),
    ("abs", "dx", "X - VTHN (vsum's follower) at 27 C", "mV"),
    ("abs", "vos", "Buffer offset at 27 C", "mV"),
    ("abs", "vref", "VREF at 27 C, code 16 (not trimmed)", "mV"),
)


def budget(samples, corners):
    """rows (group, label, unit, tt, corner low, corner high, sample mean, sample sigma, sample low,
    sample high)"""
    terms = [derived(s) for s in samples]
    at = {c: derived(f) for c, f in corners.items()}
    out = []
    for group, key, label, unit in ROWS:
        values = [t[key] for t in terms]
        spread = [at[c][key] for c in CORNERS]
        sigma = statistics.stdev(values) if len(values) > 1 else 0.0
        out.append((group, label, unit, at["tt"][key], min(spread), max(spread),
                    statistics.fmean(values), sigma, min(values), max(values)))
    return out


def markdown(rows, samples, corners):
    line = corners["tt"]["line_mv_per_v"] * SUPPLY_SPAN_V
    noise = corners["tt"]["noise_uv_01_10"]
    head = ("| Contributor | Unit | tt | Corners | Mismatch mean | Mismatch sigma | Range over %d samples |\n"
            "|---|---|---|---|---|---|---|\n" % samples)
    text = head + "".join("| %s | %s | %.2f | %.2f to %.2f | %.2f | %.2f | %.2f to %.2f |\n"
                          % (label, unit, tt, lo, hi, mean, sd, low, high)
                          for _, label, unit, tt, lo, hi, mean, sd, low, high in rows)
    text += ("| Line, 3.0 to 3.6 V, 27 C, code 16 | mV | %.2f | %.2f to %.2f | | | |\n"
             % (line, min(c["line_mv_per_v"] for c in corners.values()) * SUPPLY_SPAN_V,
                max(c["line_mv_per_v"] for c in corners.values()) * SUPPLY_SPAN_V))
    text += ("| Noise 0.1 to 10 Hz, code 16 (rms; peak to peak about %.1f times) | uV | %.1f | %.1f to %.1f | | | |\n"
             % (PP_PER_RMS, noise, min(c["noise_uv_01_10"] for c in corners.values()),
                max(c["noise_uv_01_10"] for c in corners.values())))
    return text


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("terms", type=Path, help="build/yield/terms.csv")
    ap.add_argument("corners", type=Path, help="the model bench's folder of a signoff run (spec/model)")
    args = ap.parse_args(argv)
    try:
        samples = read_terms(args.terms)
        corners = read_corners(args.corners)
        sys.stdout.write(markdown(budget(samples, corners), len(samples), corners))
    except YieldError as e:
        sys.stderr.write("budget: FAILED: %s\n" % e)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
