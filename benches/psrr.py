import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure as m  # noqa: E402

TITLE = "psrr: supply rejection at 100 kHz with 100 pF on VREF, code 16 (rows psrr, psrr_margin)"
CODE = 16
NODES = m.compared_nodes("xdut.xi.")
CURVE = "psrr.txt"
FIGURE_MARK = "acfig"


def circuit(env, supply):
    return m.windowed_reference(TITLE, env, CODE, supply)


# Route to the operating point: the power-up's settled voltages on every node, in place of the
# cold-start guesses; op and ac both start from them.
def ac_deck(env, settled):
    lines = m.without_guesses(circuit(env, "{vdd} ac 1")) + [m.nodeset_line(settled)]
    lines += [
        ".control",
        "set num_threads=1",
        "save v(vref) v(ityp) " + " ".join("v(%s)" % n for n in NODES),
        "op",
    ]
    lines += m.print_lines(m.OP_MARK, ["v(%s)" % n for n in NODES] + [m.ICORE_PROBE, "v(ityp)"])
    lines += [
        "ac dec 20 10 10meg",
        "meas ac gain_dc find vdb(vref) at=10",
        "meas ac gain_100k find vdb(vref) at=100k",
        "let rejection_db = -vdb(vref)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata %s rejection_db" % CURVE,
    ]
    lines += m.print_lines(FIGURE_MARK, [m.ICORE_PROBE, "gain_dc", "gain_100k"])
    lines += ['echo "%s"' % m.END_MARK, ".endc", ".end", ""]
    return "\n".join(lines)


def measure(env):
    curve = env.workdir / CURVE
    curve.unlink(missing_ok=True)
    settled = m.powerup(env.workdir, "psrr_powerup", circuit(env, m.POWERUP_SUPPLY), NODES)
    log = m.run_ngspice(env.workdir, "psrr", ac_deck(env, settled))
    m.check_log(log)
    values = m.printed(log, m.OP_MARK, len(NODES) + 2)
    icore, ityp = values[-2:]
    icore_ac, gain_dc, gain_100k = m.printed(log, FIGURE_MARK, 3)
    op_tran = m.op_tran_mv(dict(zip(NODES, values)), settled, NODES)
    figures = [("op_tran_mv", op_tran), ("icore_ua", icore * 1e6)]

    reasons = m.op_reasons(op_tran, log, icore, ityp, [icore_ac])
    if reasons:
        # the rejection curve stays only beside a figure
        curve.unlink(missing_ok=True)
        sys.stderr.write("psrr: no psrr_db: %s\n" % "; ".join(reasons))
        return figures
    if not curve.is_file():
        raise m.MeasureError("%s: ngspice wrote no rejection curve" % CURVE)
    return figures + [("gain_dc", gain_dc), ("gain_100k", gain_100k),
                      ("psrr_db", -gain_100k), ("psrr_dc_db", -gain_dc)]


if __name__ == "__main__":
    sys.exit(m.bench_main("psrr", measure))
