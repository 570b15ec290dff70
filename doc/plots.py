import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RESULTS_DEFAULT = ROOT / "build" / "signoff" / "alcvtref" / "spec"
YIELD_DEFAULT = ROOT / "build" / "yield" / "samples.csv"
LIMITS = ROOT / "signoff" / "alcvtref.limits.toml"
OUT_DEFAULT = ROOT / "doc"

SIZE_IN = (6.4, 4.2)
DPI = 100
MODEL_CODES = (0, 16, 31)
CODES = tuple(range(32))
T_FIRST = -40.0
T_LAST = 125.0
STARTUP_SHOWN_S = 100e-6     # after the end of the ramp
YIELD_HEADER = ["seed", "proc_code", "proc_tc_ppm", "best_tc_ppm"]
STYLE = {
    "font.size": 7,
    "axes.labelsize": 8,
    "axes.titlesize": 8,
    "legend.fontsize": 6.5,
    "legend.frameon": False,
    "axes.grid": True,
    "grid.color": "0.9",
    "grid.linewidth": 0.6,
}
SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class PlotError(Exception):
    pass


# ---- READERS ---------------------------------------------------------------------------

def _rows(path, columns, names=None):
    if not path.is_file():
        raise PlotError("%s: missing" % path)
    lines = path.read_text().splitlines()
    if names is not None:
        header = lines[0].split() if lines else []
        if header != list(names):
            raise PlotError("%s: columns %s where %s are due" % (path, header, list(names)))
        lines[0] = ""
    rows = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != columns:
            raise PlotError("%s:%d: %d columns where %d are due" % (path, number, len(words), columns))
        try:
            values = [float(w) for w in words]
        except ValueError:
            raise PlotError("%s:%d: not a number in %r" % (path, number, line.strip())) from None
        if not all(math.isfinite(v) for v in values):
            raise PlotError("%s:%d: NaN or infinite value" % (path, number))
        rows.append(values)
    if not rows:
        raise PlotError("%s: no data rows" % path)
    return np.array(rows)


def read_table(path, columns):
    return _rows(path, columns)


# wrdata with wr_singlescale and wr_vecnames: a line of vector names, then rows
def read_wrdata(path, names):
    return _rows(path, len(names), names)


def read_yield(path):
    if not path.is_file():
        raise PlotError("%s: missing" % path)
    with path.open(newline="") as handle:
        table = list(csv.reader(handle))
    if not table or [w.strip() for w in table[0]] != YIELD_HEADER:
        raise PlotError("%s: header is not %s" % (path, ",".join(YIELD_HEADER)))
    rows = []
    for number, row in enumerate(table[1:], 2):
        if not row:
            continue
        if len(row) != len(YIELD_HEADER):
            raise PlotError("%s:%d: %d columns where %d are due" % (path, number, len(row), len(YIELD_HEADER)))
        try:
            values = [float(w) for w in row]
        except ValueError:
            raise PlotError("%s:%d: not a number in %r" % (path, number, ",".join(row))) from None
        if not all(math.isfinite(v) for v in values):
            raise PlotError("%s:%d: NaN or infinite value" % (path, number))
        rows.append(values)
    if not rows:
        raise PlotError("%s: no samples" % path)
    seeds = [r[0] for r in rows]
    if len(set(seeds)) != len(seeds):
        raise PlotError("%s: a seed appears twice" % path)
    return np.array(rows)


def read_limits(path=LIMITS):
    if not path.is_file():
        raise PlotError("%s: missing" % path)
    rows = tomllib.loads(path.read_text()).get("spec", [])
    return {row["name"]: row for row in rows}


def limit(limits, row, key):
    if row not in limits or key not in limits[row]:
        raise PlotError("%s: row %s has no %s" % (LIMITS, row, key))
    return float(limits[row][key])


def spice_number(text):
    hit = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.lower())
    if not hit:
        raise PlotError("%r is not a SPICE number" % text)
    return float(hit.group(1)) * SPICE_SCALE.get(hit.group(2), 1.0)


# ---- SOURCES ---------------------------------------------------------------------------

# The run folders hold signoff's own copy of the cells (cells.spice), whose comment line
# "* NAME, extracted by ..." marks a cell simulated from its extraction.
def netlist_note(run):
    path = run / "cells.spice"
    if not path.is_file():
        raise PlotError("%s: missing (the netlist of the run can't be named)" % path)
    cells, extracted = [], {}
    for line in path.read_text().splitlines():
        hit = re.match(r"\*\s+(\w+),\s+(extracted.*)$", line)
        if hit:
            extracted[hit.group(1)] = hit.group(2).strip()
        hit = re.match(r"\.subckt\s+(\S+)", line, re.IGNORECASE)
        if hit:
            cells.append(hit.group(1))
    if not cells:
        raise PlotError("%s: no subcircuit" % path)
    parts = ["%s %s" % (c, extracted[c]) for c in cells if c in extracted]
    rest = [c for c in cells if c not in extracted]
    if rest:
        parts.append("%s as schematic%s" % (", ".join(rest), "s" if len(rest) > 1 else ""))
    return "; ".join(parts)


def run_params(name, corner):
    """{key: value} from a run folder named CORNER or CORNER_KEY_VALUE..., else None."""
    if name == corner:
        return {}
    if not name.startswith(corner + "_"):
        return None
    words = name[len(corner) + 1:].split("_")
    if len(words) % 2 or not all(re.fullmatch(r"[a-z]\w*", k) for k in words[0::2]):
        return None
    return dict(zip(words[0::2], words[1::2]))


def expected_runs(limits, bench, corner):
    """Parameter sets at which the locked rows run a bench at a corner."""
    wanted = []
    for row in limits.values():
        if not str(row.get("figure", "")).startswith(bench + ".") or corner not in row.get("corners", [corner]):
            continue
        sets = [{}]
        for key, values in row.get("at", {}).items():
            values = values if isinstance(values, list) else [values]
            sets = [dict(s, **{key: str(v)}) for s in sets for v in values]
        wanted += [s for s in sets if s not in wanted]
    return wanted


def runs(results, bench, corner, limits):
    """Run folders of a bench at a corner, nominal ones only, with their parameters; every
    parameter set that the locked rows hold must be there."""
    folder = results / bench
    if not folder.is_dir():
        raise PlotError("%s: missing" % folder)
    found = []
    for run in sorted(folder.iterdir()):
        params = run_params(run.name, corner) if run.is_dir() else None
        if params is not None and "sample" not in params:
            found.append((run, params))
    for params in expected_runs(limits, bench, corner):
        if params not in [p for _, p in found]:
            name = "_".join([corner] + ["%s_%s" % kv for kv in params.items()])
            raise PlotError("%s: missing (a run the rows hold)" % (folder / name))
    if not found:
        raise PlotError("%s: no run at corner %s" % (folder, corner))
    return found


def conditions(run):
    """signoff's first line of a deck run ('* run at tt, 3.3 V, 27 C'), else the folder's name."""
    deck = run / "run.sp"
    first = deck.read_text().split("\n", 1)[0] if deck.is_file() else ""
    return first[len("* run at "):].strip() if first.startswith("* run at ") else run.name


def source(runs_of_plot):
    """Bench, run conditions and netlist of runs that must share one netlist."""
    notes = {netlist_note(run) for run, _ in runs_of_plot}
    if len(notes) != 1:
        raise PlotError("%s: runs on different netlists" % runs_of_plot[0][0].parent)
    held = list(dict.fromkeys(conditions(run) for run, _ in runs_of_plot))
    return "bench %s at %s; %s" % (runs_of_plot[0][0].parent.name, " and ".join(held), notes.pop())


def shown_path(path):
    path = path.resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def single_run(results, bench, corner):
    return [(results / bench / corner, {})]


# ---- CHECKS ----------------------------------------------------------------------------

def increasing(path, values, what):
    if len(values) < 2 or not np.all(np.diff(values) > 0):
        raise PlotError("%s: %s not strictly increasing over two points or more" % (path, what))


def full_range(path, temps):
    increasing(path, temps, "temperatures")
    if abs(temps[0] - T_FIRST) > 1e-6 or abs(temps[-1] - T_LAST) > 1e-6:
        raise PlotError("%s: sweep runs %g..%g C, not %g..%g C" % (path, temps[0], temps[-1], T_FIRST, T_LAST))


# ---- FIGURES ---------------------------------------------------------------------------

def figure(rows=1, sharex=False):
    plt.rcParams.update(STYLE)
    fig, axes = plt.subplots(rows, 1, figsize=SIZE_IN, dpi=DPI, sharex=sharex, squeeze=False)
    return fig, axes[:, 0]


def finish(fig, out, name, title, notes):
    fig.suptitle(title, fontsize=10)
    fig.text(0.01, 0.01, "\n".join(notes), fontsize=6, color="0.35", va="bottom")
    fig.tight_layout(rect=(0, 0.035 + 0.02 * len(notes), 1, 1))
    path = out / name
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    return path


# ---- PLOTS -----------------------------------------------------------------------------

def plot_vref_t(results, out, corner, **_):
    model_run = single_run(results, "model", corner)
    trim_run = single_run(results, "trim", corner)
    path = model_run[0][0] / "model_vref.txt"
    data = read_table(path, 4)
    curve_path = trim_run[0][0] / "trim_curve.txt"
    curve = read_table(curve_path, 2)
    full_range(curve_path, curve[:, 0])
    hit = re.search(r"code (\d+)", curve_path.read_text().splitlines()[0])
    if not hit:
        raise PlotError("%s: the first line does not name the code" % curve_path)

    by_code = {}
    for code in MODEL_CODES:
        rows = data[data[:, 1] == code]
        if len(rows) == 0:
            raise PlotError("%s: no rows at code %d" % (path, code))
        full_range(path, rows[:, 0])
        if by_code and not np.array_equal(rows[:, 0], by_code[MODEL_CODES[0]][:, 0]):
            raise PlotError("%s: code %d has other temperatures than code %d" % (path, code, MODEL_CODES[0]))
        by_code[code] = rows
    extra = set(data[:, 1]) - set(MODEL_CODES)
    if extra:
        raise PlotError("%s: codes %s where %s are due" % (path, sorted(extra), list(MODEL_CODES)))
    notes = ["circuit and Python model: %s" % source(model_run), "procedure's code: %s" % source(trim_run)]

    fig, (ax,) = figure()
    for code, rows in by_code.items():
        line, = ax.plot(rows[:, 0], rows[:, 3], "o", markersize=3, label="circuit, code %d" % code)
        ax.plot(rows[:, 0], rows[:, 2], "-", color=line.get_color(), linewidth=1, label="model, code %d" % code)
    ax.plot(curve[:, 0], curve[:, 1], "k-", linewidth=1.6, label="procedure's code %s" % hit.group(1))
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("VREF (V)")
    ax.legend(ncol=2, loc="best")
    return finish(fig, out, "plot_vref_t.png", "VREF against temperature", notes)


def _slopes(path):
    data = read_table(path, 3)
    codes = data[:, 0]
    if sorted(codes.tolist()) != list(map(float, CODES)):
        missing = sorted(set(CODES) - set(int(c) for c in codes))
        raise PlotError("%s: codes 0..31 once each are due (missing %s)" % (path, missing))
    return data[np.argsort(codes)]


def plot_slope_code(results, out, corner, **_):
    sweep_run = single_run(results, "trimsweep", corner)
    model_run = single_run(results, "model", corner)
    circuit = _slopes(sweep_run[0][0] / "slopes.txt")
    model = _slopes(model_run[0][0] / "model_slopes.txt")
    notes = ["circuit: %s" % source(sweep_run), "model: %s" % source(model_run)]

    fig, (ax,) = figure()
    ax.axhline(0, color="0.5", linewidth=0.8)
    ax.plot(circuit[:, 0], circuit[:, 1], "o", markersize=3.5, label="circuit")
    ax.plot(model[:, 0], model[:, 1], "-", linewidth=1, label="model")
    ax.set_xlabel("trim code")
    ax.set_ylabel("TC slope (ppm/C)")
    ax.set_xlim(-1, 32)
    ax.legend(loc="best")
    return finish(fig, out, "plot_slope_code.png", "TC slope against trim code, -40..125 C", notes)


def plot_startup(results, out, corner, limits, **_):
    found = runs(results, "startup", corner, limits)
    ramps = {}
    for run, params in found:
        if "tramp" not in params:
            raise PlotError("%s: the folder name gives no ramp time" % run)
        path = run / "startup.txt"
        data = read_wrdata(path, ("time", "v(vdd)", "v(vref)"))
        tramp = spice_number(params["tramp"])
        increasing(path, data[:, 0], "time")
        if data[-1, 0] < tramp:
            raise PlotError("%s: ends at %g s, before the %g s ramp does" % (path, data[-1, 0], tramp))
        ramps.setdefault(tramp, []).append((params, data))
    notes = [source(found)]

    fig, axes = figure(len(ramps))
    for ax, tramp in zip(axes, sorted(ramps)):
        unit, scale = ("ms", 1e3) if tramp >= 1e-4 else ("us", 1e6)
        shown = tramp + STARTUP_SHOWN_S
        ordered = sorted(ramps[tramp], key=lambda run: spice_number(run[0].get("temp", "0")))
        for params, data in ordered:
            keep = data[:, 0] <= shown
            label = "%s C" % params["temp"] if "temp" in params else corner
            ax.plot(data[keep, 0] * scale, data[keep, 2], linewidth=1.2, label="VREF, " + label)
        data = ordered[0][1]
        keep = data[:, 0] <= shown
        ax.plot(data[keep, 0] * scale, data[keep, 1], "k--", linewidth=0.8, label="VDD")
        ax.set_xlim(0, shown * scale)
        ax.set_ylabel("V")
        ax.set_title("%g %s supply ramp" % (tramp * scale, unit))
        ax.set_xlabel("time (%s)" % unit)
        ax.legend(loc="center right")
    return finish(fig, out, "plot_startup.png", "Start-up of VREF", notes)


def plot_psrr(results, out, corner, limits, **_):
    found = runs(results, "psrr", corner, limits)
    curves = []
    for run, _ in found:
        path = run / "psrr.txt"
        data = read_wrdata(path, ("frequency", "rejection_db"))
        increasing(path, data[:, 0], "frequency")
        curves.append((conditions(run), data))
    minimum = limit(limits, "psrr", "min")
    notes = [source(found)]

    fig, (ax,) = figure()
    for label, data in curves:
        ax.semilogx(data[:, 0], data[:, 1], linewidth=1.2, label=label)
    ax.axhline(minimum, color="r", linestyle=":", linewidth=1, label="row psrr, minimum")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("PSRR (dB)")
    ax.legend(loc="best")
    return finish(fig, out, "plot_psrr.png", "Supply rejection at VREF", notes)


def plot_loop(results, out, corner, limits, **_):
    found = runs(results, "loop", corner, limits)
    loads = []
    for run, params in found:
        if "cload" not in params:
            raise PlotError("%s: the folder name gives no load" % run)
        path = run / "loop.txt"
        data = read_wrdata(path, ("frequency", "tmag", "tph"))
        increasing(path, data[:, 0], "frequency")
        loads.append((spice_number(params["cload"]), data))
    margin = limit(limits, "phase_margin", "min")
    notes = [source(found)]

    fig, (mag, phase) = figure(2, sharex=True)
    for value, data in sorted(loads, key=lambda load: load[0]):
        line, = mag.semilogx(data[:, 0], data[:, 1], linewidth=1.2, label="%g pF" % (value * 1e12))
        phase.semilogx(data[:, 0], data[:, 2], color=line.get_color(), linewidth=1.2)
    mag.axhline(0, color="0.5", linewidth=0.8)
    phase.axhline(margin - 180, color="r", linestyle=":", linewidth=1,
                  label="phase at the minimum margin")
    mag.set_ylabel("|T| (dB)")
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    mag.legend(loc="upper right")
    phase.legend(loc="lower left")
    return finish(fig, out, "plot_loop.png", "Buffer loop gain T", notes)


def plot_yield(results, out, corner, limits, yield_csv, **_):
    data = read_yield(yield_csv)
    rows = [(row, style, limit(limits, row, "max")) for row, style in (("tc_trimmed", "-"), ("tc_trimmed_30", "--"))]
    top = max(data[:, 2].max(), data[:, 3].max(), rows[0][2])
    bins = np.linspace(0, top * 1.05, 25)

    fig, (ax,) = figure()
    ax.hist(data[:, 2], bins=bins, color="C0", alpha=0.8, label="procedure's code")
    ax.hist(data[:, 3], bins=bins, histtype="step", color="k", linewidth=1, label="best code")
    for row, style, value in rows:
        ax.axvline(value, color="r", linestyle=style, linewidth=1, label="row %s, %g ppm/C" % (row, value))
    ax.set_xlabel("box TC -40..125 C (ppm/C)")
    ax.set_ylabel("samples")
    ax.legend(loc="best")
    return finish(fig, out, "plot_yield.png", "Box TC after trim over %d mismatch samples" % len(data), [
        "samples: %s" % shown_path(yield_csv)])


def plot_noise(results, out, corner, **_):
    model_run = single_run(results, "model", corner)
    path = model_run[0][0] / "noise_density.txt"
    data = read_table(path, 2)
    increasing(path, data[:, 0], "frequency")
    if not np.all(data[:, 1] > 0):
        raise PlotError("%s: a density is zero or negative" % path)
    notes = [source(model_run)]

    fig, (ax,) = figure()
    ax.loglog(data[:, 0], data[:, 1] * 1e9, linewidth=1.2)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("noise at VREF (nV/rtHz)")
    return finish(fig, out, "plot_noise.png", "Output noise density", notes)


PLOTS = {
    "vref_t": plot_vref_t,
    "slope_code": plot_slope_code,
    "startup": plot_startup,
    "psrr": plot_psrr,
    "loop": plot_loop,
    "yield": plot_yield,
    "noise": plot_noise,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plots.py")
    parser.add_argument("results", nargs="?", type=Path, default=RESULTS_DEFAULT,
                        help="spec folder of a signoff run (BENCH/CORNER... below it)")
    parser.add_argument("--yield", dest="yield_csv", type=Path, default=YIELD_DEFAULT)
    parser.add_argument("--out", type=Path, default=OUT_DEFAULT)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--only", default=",".join(PLOTS), help="comma-separated, of %s" % ", ".join(PLOTS))
    args = parser.parse_args(argv)

    chosen = [p.strip() for p in args.only.split(",") if p.strip()]
    unknown = [p for p in chosen if p not in PLOTS]
    if unknown or not chosen:
        parser.error("--only: %s not among %s" % (unknown or "nothing", ", ".join(PLOTS)))
    args.out.mkdir(parents=True, exist_ok=True)
    failed = 0
    try:
        limits = read_limits()
    except PlotError as error:
        print("plots.py: %s" % error, file=sys.stderr)
        return 1
    for name in chosen:
        try:
            path = PLOTS[name](args.results, args.out, args.corner, limits=limits, yield_csv=args.yield_csv)
            print("%s written" % path)
        except PlotError as error:
            print("plots.py: %s: %s" % (name, error), file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
