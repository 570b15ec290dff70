import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure as m  # noqa: E402

# FREQUENCY GRID AND BANDS
POINTS_PER_DECADE = 10
F_START_HZ = 0.1
F_STOP_HZ = 1e5
BANDS = (("01_10", 0.1, 10.0), ("10_100k", 10.0, 1e5))
DENSITY_POINTS = (("10hz", 10.0), ("1khz", 1e3))
GRID_TOL = 1e-6             # relative, a band edge against its grid point
SUM_TOL = 1e-3              # device powers against the total, relative, at every frequency

# NAMES
TOTAL = "onoise_spectrum"
INPUT = "inoise_spectrum"
DEVICE_PREFIX = "onoise_"
PLOT_NAME = "Noise Spectral Density Curves"
BENCH = "bench"             # devices of the testbench itself (supply and pin resistors)
POLY = ("rppd", "rhigh")    # the kit's poly resistor subcircuits
RAW_NAME = "noise_spectrum.raw"
OP_MARK = "ALCVTREF_OP"
NOISE_OP_MARK = "ALCVTREF_NOISE_OP"
OP_TOL = 1e-6               # core current at the noise run's operating point against op, relative
NODES = m.compared_nodes("xdut.xi.")


class NoiseError(m.MeasureError):
    pass


# ---- INTEGRATION --------------------------------------------------------------------------

def band_power(freqs, power, f_lo, f_hi):
    """Integral of a power density (V^2/Hz) from f_lo to f_hi, both on the grid.

    The integrand is f S(f) against ln f, by the trapezoid rule: exact for a 1/f density, and
    0.44 % high for a white one at ten points a decade.
    """
    i_lo, i_hi = grid_index(freqs, f_lo), grid_index(freqs, f_hi)
    if i_hi <= i_lo:
        raise NoiseError("band %g..%g Hz is empty" % (f_lo, f_hi))
    total = 0.0
    for k in range(i_lo, i_hi):
        fa, fb = freqs[k], freqs[k + 1]
        if not 0 < fa < fb:
            raise NoiseError("frequencies %g, %g Hz do not rise" % (fa, fb))
        total += 0.5 * (fa * power[k] + fb * power[k + 1]) * math.log(fb / fa)
    return total


def grid_index(freqs, f):
    hits = [k for k, g in enumerate(freqs) if abs(g - f) <= GRID_TOL * f]
    if len(hits) != 1:
        raise NoiseError("%d grid points at %g Hz where one is due" % (len(hits), f))
    return hits[0]


# ---- NGSPICE RAW FILE -----------------------------------------------------------------------

def number(token, where):
    try:
        return m._number(token, where)
    except m.MeasureError as e:
        raise NoiseError(str(e))


def parse_raw(text, where=RAW_NAME):
    """(names, columns) of an ASCII raw file holding one real plot, the noise spectra."""
    lines = text.split("\n")
    if lines and lines[-1] == "":
        lines.pop()

    def field(key):
        found = [ln[len(key):].strip() for ln in lines if ln.startswith(key)]
        if len(found) != 1:
            raise NoiseError("%s: %d '%s' lines where one is due" % (where, len(found), key))
        return found[0]

    if field("Plotname:") != PLOT_NAME:
        raise NoiseError("%s: plot %r, not %r" % (where, field("Plotname:"), PLOT_NAME))
    if field("Flags:") != "real":
        raise NoiseError("%s: flags %r, not real" % (where, field("Flags:")))
    try:
        n_vars, n_points = int(field("No. Variables:")), int(field("No. Points:"))
    except ValueError:
        raise NoiseError("%s: variable or point count is not a number" % where)
    try:
        start = lines.index("Variables:")
        values_at = lines.index("Values:")
    except ValueError:
        raise NoiseError("%s: no 'Variables:' or 'Values:' line" % where)

    names = []
    for k, ln in enumerate(lines[start + 1:values_at]):
        parts = ln.split("\t")
        if len(parts) != 4 or parts[0] != "" or parts[1] != str(k) or not parts[2]:
            raise NoiseError("%s: variable line %r" % (where, ln))
        names.append(parts[2])
    if len(names) != n_vars or not names or names[0] != "frequency":
        raise NoiseError("%s: %d variables listed of %d, the first %r"
                         % (where, len(names), n_vars, names[0] if names else None))

    # each point: its index and frequency, a line a variable, then a blank line
    body = lines[values_at + 1:]
    size = n_vars + 1
    if len(body) != size * n_points or n_points < 2:
        raise NoiseError("%s: %d value lines for %d points of %d variables (cut short?)"
                         % (where, len(body), n_points, n_vars))
    columns = [[] for _ in names]
    for p in range(n_points):
        block = body[p * size:(p + 1) * size]
        head = block[0].split("\t")
        if len(head) != 2 or head[0].strip() != str(p) or block[-1] != "":
            raise NoiseError("%s: point %d starts with %r" % (where, p, block[0]))
        columns[0].append(number(head[1], "%s point %d" % (where, p)))
        for k, ln in enumerate(block[1:-1], start=1):
            if not ln.startswith("\t") or "\t" in ln[1:]:
                raise NoiseError("%s: point %d, variable %d: %r" % (where, p, k, ln))
            columns[k].append(number(ln[1:], "%s point %d" % (where, p)))
    return names, columns


def spectra(names, columns):
    """(frequencies, total power density, {device: power density}) from the raw file's columns.

    Each device has a total vector onoise_DEVICE and its sources as onoise_DEVICE_SOURCE; a name
    that extends another by '_' is a source. The devices must add up to the total.
    """
    freqs = columns[0]
    for name, col in zip(names, columns):
        if not all(math.isfinite(v) and v >= 0 for v in col):
            raise NoiseError("%s: NaN, infinite or negative density" % name)
    if any(not 0 < a < b for a, b in zip(freqs, freqs[1:])):
        raise NoiseError("frequencies do not rise")
    if names.count(TOTAL) != 1:
        raise NoiseError("%d '%s' vectors where one is due" % (names.count(TOTAL), TOTAL))
    total = [v * v for v in columns[names.index(TOTAL)]]
    if not any(total):
        raise NoiseError("total output noise is zero")

    vectors, counts = {}, {}
    for name, col in zip(names[1:], columns[1:]):
        if name in (TOTAL, INPUT):
            continue
        if not name.startswith(DEVICE_PREFIX):
            raise NoiseError("vector %r is not an output noise" % name)
        name = name[len(DEVICE_PREFIX):]
        vectors.setdefault(name, col)
        counts[name] = counts.get(name, 0) + 1
    devices = {}
    for name, col in vectors.items():
        if any(c == "_" and name[:i] in vectors for i, c in enumerate(name)):
            continue
        if counts[name] > 1:
            raise NoiseError("device %s has %d noise vectors" % (name, counts[name]))
        devices[name] = [v * v for v in col]
    if not devices:
        raise NoiseError("no device noise vectors (was .noise run with its summary argument?)")
    for k, want in enumerate(total):
        got = sum(p[k] for p in devices.values())
        if abs(got - want) > SUM_TOL * want:
            raise NoiseError("at %g Hz the devices add up to %.6g V^2/Hz, the total is %.6g"
                             % (freqs[k], got, want))
    return freqs, total, devices


# ---- ATTRIBUTION --------------------------------------------------------------------------

def parse_subckts(text):
    """{subckt: {instance: subckt it instantiates}} of a SPICE text, lower case; '' is the top."""
    joined = []
    for ln in text.splitlines():
        ln = ln.strip()
        if ln.startswith("+") and joined:
            joined[-1] += " " + ln[1:]
        elif ln and not ln.startswith("*"):
            joined.append(ln.split(";")[0].split("$ ")[0])
    cells, current = {"": {}}, ""
    for ln in joined:
        words = ln.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            current = words[1]
            cells[current] = {}
        elif words[0] == ".ends":
            current = ""
        elif words[0].startswith("x"):
            plain = [w for w in words[1:] if "=" not in w and w != "params:"]
            if not plain:
                raise NoiseError("instance line %r names no subcircuit" % ln)
            cells.setdefault(current, {})[words[0]] = plain[-1]
    return cells


def locate(device, cells, leaf_cells):
    """(block, kind) of a device named as ngspice names it (n.xdut.xi.xcore.x505.nr1).

    The block is the first leaf cell on the device's path, or 'bench' for a device of the deck
    itself; the kind is the first subcircuit on the path that none of the files defines (the
    kit's device, such as rppd), or the element's own letter for a plain element.
    """
    path = device.lower().split(".")
    if len(path) == 1:
        return BENCH, path[0][0]
    parts = path[1:]
    block, cell = None, ""
    for inst in parts[:-1]:
        child = cells.get(cell, {}).get(inst)
        if child is None:
            raise NoiseError("device %s: no instance %s in %s" % (device, inst, cell or "the deck"))
        if child not in cells:
            if block is None:
                raise NoiseError("device %s: kit device %s outside every leaf cell" % (device, child))
            return block, child
        if block is None and child in leaf_cells:
            block = child
        cell = child
    if block is None:
        raise NoiseError("device %s is in no leaf cell" % device)
    return block, parts[-1][0]


def attribute(freqs, total, devices, cells, leaf_cells):
    """Each block's and each poly kind's share (%) of the total power in each band."""
    groups = {}
    for device, power in devices.items():
        block, kind = locate(device, cells, leaf_cells)
        names = [block] + ([kind, "poly"] if kind in POLY else [])
        for name in names:
            acc = groups.setdefault(name, [0.0] * len(freqs))
            for k, p in enumerate(power):
                acc[k] += p
    for name in POLY + ("poly",):
        groups.setdefault(name, [0.0] * len(freqs))
    shares = {}
    for band, f_lo, f_hi in BANDS:
        whole = band_power(freqs, total, f_lo, f_hi)
        for name, power in groups.items():
            shares["%s_pct_%s" % (name, band)] = 100.0 * band_power(freqs, power, f_lo, f_hi) / whole
    return shares, groups


# ---- DECK AND RUN ---------------------------------------------------------------------------

def circuit(header, netlist, top, code, supply):
    return m.reference_lines("alcvtref: output noise at VREF, code %d" % code, header, netlist, top,
                             code, supply)


# Route to the operating point: the power-up's settled voltages on every node, in place of the
# cold-start guesses; op and .noise both start from them.
def deck_text(header, netlist, top, code, settled):
    """The whole reference as the benches load it, an operating point, then .noise at VREF."""
    lines = m.without_guesses(circuit(header, netlist, top, code, "{vdd} ac 1")) + [m.nodeset_line(settled)]
    lines += [
        ".control",
        "set num_threads=1",
        # ngspice 45 refuses .noise under KLU: keep the sparse solver whatever the header sets.
        "option sparse",
        "option numdgt=12",
        "let vddv = @vsup[dc]",
        'echo "%s $&vddv"' % m.VDD_MARK,
        "op",
    ]
    lines += m.print_lines(m.OP_MARK, ["v(%s)" % n for n in NODES])
    lines += [
        "let vrefop = v(vref)",
        "let icoreop = %s" % m.ICORE_PROBE,
        'echo "%s $&vrefop $&icoreop"' % OP_MARK,
        "noise v(vref) vsup dec %d %g %g 1" % (POINTS_PER_DECADE, F_START_HZ, F_STOP_HZ),
        "let icorenoise = %s" % m.ICORE_PROBE,
        'echo "%s $&icorenoise"' % NOISE_OP_MARK,
        # .noise leaves the integrated plot current; the spectra are the plot before it.
        "setplot previous",
        "set filetype=ascii",
        "write %s" % RAW_NAME,
        'echo "%s"' % m.END_MARK,
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def marked(log, mark, count):
    found = [ln.split()[1:] for ln in log.splitlines() if ln.split()[:1] == [mark]]
    if len(found) != 1 or len(found[0]) != count:
        raise NoiseError("ngspice log: expected one '%s' line of %d values" % (mark, count))
    return [number(w, mark) for w in found[0]]


def analysis_temp(log):
    temps = {ln.split("=")[1].split()[0] for ln in log.splitlines() if ln.startswith("Doing analysis at TEMP")}
    if len(temps) != 1:
        raise NoiseError("ngspice log: analysis temperatures %s, one is due" % sorted(temps))
    return number(temps.pop(), "analysis temperature")


def check_operating_point(log, corner):
    """Raise unless the reference is up: VREF off the rails, the core current in its window, and
    the noise run at the same operating point as the op."""
    (vdd,) = marked(log, m.VDD_MARK, 1)
    vref, icore = marked(log, OP_MARK, 2)
    (icore_noise,) = marked(log, NOISE_OP_MARK, 1)
    temp = analysis_temp(log)
    lo, hi = m.icore_window_a(corner, temp)
    if not (math.isfinite(icore) and lo <= icore <= hi):
        raise NoiseError("core current %.4g A outside %.4g..%.4g A at %g C" % (icore, lo, hi, temp))
    if not m.RAIL_MARGIN_V < vref < vdd - m.RAIL_MARGIN_V:
        raise NoiseError("VREF %.6g V at a rail (vdd %g V)" % (vref, vdd))
    if abs(icore_noise - icore) > OP_TOL * icore:
        raise NoiseError("core current %.6g A in the noise run, %.6g A at the op" % (icore_noise, icore))
    return {"vref_v": vref, "icore_ua": icore * 1e6, "temp_c": temp}


def write_tables(workdir, freqs, total, groups):
    with open(workdir / "noise_density.txt", "w") as f:
        f.write("# f_hz density_nv_rthz (VREF, total)\n")
        for fr, p in zip(freqs, total):
            f.write("%.6g %.6g\n" % (fr, math.sqrt(p) * 1e9))
    names = sorted(n for n in groups if n not in POLY + ("poly",)) + ["poly"]
    with open(workdir / "noise_blocks.txt", "w") as f:
        f.write("# f_hz then nV/rtHz at VREF from each block's own devices: %s "
                "(poly: the rppd and rhigh resistors of every block)\n" % " ".join(names))
        for k, fr in enumerate(freqs):
            f.write("%.6g %s\n" % (fr, " ".join("%.6g" % (math.sqrt(groups[n][k]) * 1e9) for n in names)))


def vref_noise(header, netlist, top, workdir, code=16, corner="tt"):
    """Output noise at VREF at the header's corner and temperature: a dict of figures.

    noise_uv_BAND is rms uV over a band, density_nv_F the density at F, and NAME_pct_BAND a
    block's (or the poly resistors') share of the band's power. op_tran_mv is the operating
    point's distance from the settled power-up; where that is over the bar, the dict holds only
    the code and op_tran_mv.
    """
    header, netlist, top, workdir = (Path(p).resolve() for p in (header, netlist, top, workdir))
    for p in (header, netlist, top):
        if not p.is_file():
            raise NoiseError("%s is not a file" % p)
    (workdir / RAW_NAME).unlink(missing_ok=True)
    try:
        settled = m.powerup(workdir, "noise_powerup", circuit(header, netlist, top, code, m.POWERUP_SUPPLY),
                            NODES)
    except m.MeasureError as e:
        raise NoiseError("power-up: %s" % e)
    deck = deck_text(header, netlist, top, code, settled)
    log = m.run_ngspice(workdir, "noise", deck)
    m.check_log(log)
    op_tran = m.op_tran_mv(dict(zip(NODES, m.printed(log, m.OP_MARK, len(NODES)))), settled, NODES)
    reasons = m.powerup_reasons(op_tran, log)
    if reasons:
        sys.stderr.write("noise: no noise figures: %s\n" % "; ".join(reasons))
        return {"code": code, "op_tran_mv": op_tran}
    state = check_operating_point(log, corner)
    raw = workdir / RAW_NAME
    if not raw.is_file():
        raise NoiseError("ngspice wrote no %s" % RAW_NAME)
    freqs, total, devices = spectra(*parse_raw(raw.read_text()))

    cells = parse_subckts(deck + "\n" + netlist.read_text() + "\n" + top.read_text())
    leaf_cells = set(parse_subckts(netlist.read_text())) - {""}
    shares, groups = attribute(freqs, total, devices, cells, leaf_cells)
    write_tables(workdir, freqs, total, groups)

    figures = {"code": code, "op_tran_mv": op_tran, "vref_v": state["vref_v"], "icore_ua": state["icore_ua"]}
    for band, f_lo, f_hi in BANDS:
        figures["noise_uv_" + band] = math.sqrt(band_power(freqs, total, f_lo, f_hi)) * 1e6
    for name, f in DENSITY_POINTS:
        figures["density_nv_" + name] = math.sqrt(total[grid_index(freqs, f)]) * 1e9
    figures.update(sorted(shares.items()))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Output noise at VREF from .noise")
    parser.add_argument("header", help="model and corner lines, as sign-off writes them")
    parser.add_argument("netlist", help="the leaf cells")
    parser.add_argument("workdir")
    parser.add_argument("--top", default=str(m.TOP_DEFAULT))
    parser.add_argument("--code", type=int, default=16)
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    try:
        figures = vref_noise(args.header, args.netlist, args.top, args.workdir, args.code, args.corner)
        lines = m.format_figures(list(figures.items()))
    except m.MeasureError as e:
        sys.stderr.write("noise: FAILED: %s\n" % e)
        return 1
    sys.stdout.write("".join(ln + "\n" for ln in lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
