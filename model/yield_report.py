import argparse
import math
import re
import statistics
import sys
from pathlib import Path

SAMPLE_DIR = re.compile(r"^(?P<corner>[a-z_]+)_sample_(?P<seed>\d+)$")
FIGURE = re.compile(r"^(?P<name>[a-z][a-z0-9_]*) = (?P<value>\S+)$")
NEEDED = ("proc_code", "proc_tc_ppm", "best_tc_ppm", "chord0_code", "chord0_tc_ppm")
LIMIT_PPM = 60.0
STRETCH_PPM = 30.0


class YieldError(Exception):
    pass


def parse_figures(text, where):
    """{name: value} of the 'name = number' lines of a bench's output; other lines are ignored,
    a name printed twice or a value that is not a finite number raises."""
    figures = {}
    for line in text.splitlines():
        hit = FIGURE.match(line.strip())
        if not hit:
            continue
        name = hit["name"]
        try:
            value = float(hit["value"])
        except ValueError:
            raise YieldError("%s: %s = %r is not a number" % (where, name, hit["value"]))
        if not math.isfinite(value):
            raise YieldError("%s: %s is %r" % (where, name, hit["value"]))
        if name in figures:
            raise YieldError("%s: %s printed twice" % (where, name))
        figures[name] = value
    return figures


def collect(bench_dir, corner):
    """({seed: figures} of the samples that printed every needed figure, [seeds that did not])."""
    if not bench_dir.is_dir():
        raise YieldError("%s: no such folder" % bench_dir)
    samples, failed = {}, []
    for folder in sorted(bench_dir.iterdir()):
        hit = SAMPLE_DIR.match(folder.name)
        if not hit or hit["corner"] != corner:
            continue
        seed = int(hit["seed"])
        log = folder / "command.log"
        figures = parse_figures(log.read_text(), log) if log.is_file() else {}
        if all(name in figures for name in NEEDED):
            samples[seed] = figures
        else:
            failed.append(seed)
    if not samples and not failed:
        raise YieldError("%s: no %s samples" % (bench_dir, corner))
    return samples, sorted(failed)


def fraction(values, limit):
    return sum(1 for v in values if v <= limit) / len(values)


def summary(samples):
    """Yield and spread of the procedure's box TC and of the zero-chord code's, over the samples."""
    if not samples:
        raise YieldError("no sample gave figures")
    proc = [s["proc_tc_ppm"] for s in samples.values()]
    chord0 = [s["chord0_tc_ppm"] for s in samples.values()]
    best = [s["best_tc_ppm"] for s in samples.values()]
    out = {"samples": len(proc)}
    for key, values in (("proc", proc), ("chord0", chord0), ("best", best)):
        out[key + "_yield60"] = fraction(values, LIMIT_PPM)
        out[key + "_yield30"] = fraction(values, STRETCH_PPM)
        out[key + "_mean"] = statistics.fmean(values)
        out[key + "_worst"] = max(values)
    out["proc_gain_mean"] = statistics.fmean(c - p for c, p in zip(chord0, proc))
    out["proc_is_best"] = fraction([p - b for p, b in zip(proc, best)], 1e-9)
    return out


def write_csv(path, samples):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("seed,proc_code,proc_tc_ppm,best_tc_ppm\n" + "".join(
        "%d,%d,%.4f,%.4f\n" % (seed, s["proc_code"], s["proc_tc_ppm"], s["best_tc_ppm"])
        for seed, s in sorted(samples.items())))


def write_terms(path, samples):
    names = sorted(set().union(*(s.keys() for s in samples.values())))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("seed," + ",".join(names) + "\n" + "".join(
        "%d," % seed + ",".join("%.6g" % s[n] if n in s else "" for n in names) + "\n"
        for seed, s in sorted(samples.items())))


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("bench_dir", type=Path, help="signoff sim's spec/model folder")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--csv", type=Path, default=Path("build/yield/samples.csv"))
    ap.add_argument("--terms", type=Path, default=Path("build/yield/terms.csv"))
    args = ap.parse_args(argv)
    try:
        samples, failed = collect(args.bench_dir, args.corner)
        result = summary(samples)
    except YieldError as e:
        sys.stderr.write("yield: FAILED: %s\n" % e)
        return 1
    write_csv(args.csv, samples)
    write_terms(args.terms, samples)
    for name, value in result.items():
        print("%s = %s" % (name, "%d" % value if isinstance(value, int) else "%.4g" % value))
    print("failed_samples = %d" % len(failed))
    if failed:
        sys.stderr.write("yield: samples without figures: %s\n" % failed)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
