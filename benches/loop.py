import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure as m  # noqa: E402

TITLE = "loop: the buffer's loop gain by Tian's probe in its feedback path, load %s (row phase_margin)"
CODE = 16
NODES = m.compared_nodes("xdut.")
ICORE_PROBE = "@n.xdut.xsum.xmpf.nsg13_hv_pmos[ids]"
AC_SWEEP = "dec 50 10 100meg"
CURVE = "loop.txt"
FIGURE_MARK = "acfig"


def cload_value():
    value = os.environ.get("SIGNOFF_CLOAD", "")
    if not re.fullmatch(r"(\d+\.?\d*|\.\d+)(e[-+]?\d+)?[fpnu]?", value, re.IGNORECASE):
        raise m.MeasureError("SIGNOFF_CLOAD %r is not a capacitance" % value)
    return value


# Probe: Vi (zero-valued) from VREF (loop side L, the buffer's output) to FB (side R, its inverting
# input); Ii (zero-valued) injects into VREF. The power-up runs this same opened circuit.
def circuit(env, cload, supply):
    lines = [
        "* " + TITLE % cload,
        '.include "%s"' % env.header,
        '.include "%s"' % env.netlist,
        '.include "%s"' % env.top,
        '.include "%s"' % m.WINDOW_INC,
    ] + m.supply_and_pins(supply, CODE)
    return lines + [
        "xdut vdd_ic 0 vref fb t4 t3 t2 t1 t0 alcvtref_open",
        "Vi fb vref dc 0 ac 0",
        "Ii 0 vref dc 0 ac 0",
        "Cl vref 0 %s" % cload,
        ".options method=gear reltol=1e-4 rshunt=1e12",
    ]


# Route to the operating point: the power-up's settled voltages on every node as nodesets; op and
# both ac runs start from them.
# Run 1: Vi ac 1 gives v1 = v(vref). Run 2: Ii ac 1 gives i2 = the current through Vi from VREF to
# FB. Loop gain T = -(v1 + i2) / (1 + v1 + i2) (Middlebrook's double injection, equal to Tian's
# result for this probe); pm_deg = 180 + phase(T) at |T| = 1.
def ac_deck(env, cload, settled):
    lines = circuit(env, cload, "{vdd}") + [m.nodeset_line(settled)]
    lines += [
        ".control",
        "set num_threads=1",
        "save v(vref) i(vi) v(ityp) " + " ".join("v(%s)" % n for n in NODES),
        "op",
    ]
    lines += m.print_lines(m.OP_MARK, ["v(%s)" % n for n in NODES] + [ICORE_PROBE, "v(ityp)"])
    lines += [
        "alter @vi[acmag] = 1",
        "alter @ii[acmag] = 0",
        "ac " + AC_SWEEP,
        "let icore_first = " + ICORE_PROBE,
        "alter @vi[acmag] = 0",
        "alter @ii[acmag] = 1",
        "ac " + AC_SWEEP,
        "let v1 = ac1.v(vref)",
        "let i2 = -i(vi)",
        "let tl = -(v1 + i2) / (1 + v1 + i2)",
        "let tmag = db(tl)",
        "let tph = 180 * cph(tl) / pi",
        "meas ac ugf_hz when tmag = 0 fall=1",
        "meas ac ph_ugf find tph when tmag = 0 fall=1",
        "meas ac dc_gain_db find tmag at=10",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata %s tmag tph" % CURVE,
    ]
    lines += m.print_lines(FIGURE_MARK, ["ac1.icore_first", ICORE_PROBE, "ugf_hz", "ph_ugf", "dc_gain_db"])
    lines += ['echo "%s"' % m.END_MARK, ".endc", ".end", ""]
    return "\n".join(lines)


def measure(env):
    cload = cload_value()
    curve = env.workdir / CURVE
    curve.unlink(missing_ok=True)
    settled = m.powerup(env.workdir, "loop_powerup", circuit(env, cload, m.POWERUP_SUPPLY), NODES)
    log = m.run_ngspice(env.workdir, "loop", ac_deck(env, cload, settled))
    m.check_log(log)
    values = m.printed(log, m.OP_MARK, len(NODES) + 2)
    icore, ityp = values[-2:]
    icore_first, icore_second, ugf_hz, ph_ugf, dc_gain_db = m.printed(log, FIGURE_MARK, 5)
    op_tran = m.op_tran_mv(dict(zip(NODES, values)), settled, NODES)
    figures = [("op_tran_mv", op_tran), ("icore_ua", icore * 1e6)]

    reasons = m.op_reasons(op_tran, log, icore, ityp, [icore_first, icore_second])
    if reasons:
        # the loop-gain curve stays only beside a figure
        curve.unlink(missing_ok=True)
        sys.stderr.write("loop: no pm_deg: %s\n" % "; ".join(reasons))
        return figures
    if not curve.is_file():
        raise m.MeasureError("%s: ngspice wrote no loop gain" % CURVE)
    return figures + [("ugf_hz", ugf_hz), ("ph_ugf", ph_ugf), ("dc_gain_db", dc_gain_db),
                      ("pm_deg", 180 + ph_ugf)]


if __name__ == "__main__":
    sys.exit(m.bench_main("loop", measure))
