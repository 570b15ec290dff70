import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import measure as m  # noqa: E402

TITLE = "iref: v25gen's Iref*R against the stack's own source-gate voltage (project row iref_vthp, DR-5)"
CODE = 16
NODES = m.compared_nodes("xdut.xi.")
# Iref flows in M3; R sits between VDD and M3's source S3; MS1's gate is G1.
IREF_PROBE = "@n.xdut.xi.xv25.xm3.nsg13_hv_pmos[ids]"
STACK_NODES = ("vdd_ic", "xdut.xi.xv25.s3", "xdut.xi.xv25.g1")


def circuit(env, supply):
    return m.windowed_reference(TITLE, env, CODE, supply)


# Route to the operating point: the power-up's settled voltages on every node, in place of the
# cold-start guesses; op starts from them.
def op_deck(env, settled):
    lines = m.without_guesses(circuit(env, "{vdd}")) + [m.nodeset_line(settled)]
    lines += [
        ".control",
        "set num_threads=1",
        "op",
    ]
    lines += m.print_lines(m.OP_MARK, ["v(%s)" % n for n in NODES + STACK_NODES]
                           + [m.ICORE_PROBE, "v(ityp)", IREF_PROBE])
    lines += ['echo "%s"' % m.END_MARK, ".endc", ".end", ""]
    return "\n".join(lines)


# With every stack PMOS in its own well, Iref*R = Vsg1 + Vsg2 - Vsg3 = Vsg1 - (Vov3 - Vov2), so the
# ratio to Vsg1 (MS1, body at its source in any well plan) sits just under 1. A well shared by MS2
# and M3 adds MS2's body effect to Iref*R and lifts the ratio well above 1.
def stack_figures(vdd, s3, g1, iref):
    """Iref (uA), the voltage across R and MS1's source-gate voltage (mV), and their ratio."""
    vr, vsg1 = vdd - s3, vdd - g1
    if not vsg1 > 0:
        raise m.MeasureError("MS1's source-gate voltage is %.4g V" % vsg1)
    return [("iref_ua", abs(iref) * 1e6), ("vr_mv", vr * 1e3), ("vsg1_mv", vsg1 * 1e3),
            ("iref_vthp_ratio", vr / vsg1)]


def measure(env):
    settled = m.powerup(env.workdir, "iref_powerup", circuit(env, m.POWERUP_SUPPLY), NODES)
    log = m.run_ngspice(env.workdir, "iref", op_deck(env, settled))
    m.check_log(log)
    values = m.printed(log, m.OP_MARK, len(NODES) + len(STACK_NODES) + 3)
    vdd, s3, g1, icore, ityp, iref = values[len(NODES):]
    op_tran = m.op_tran_mv(dict(zip(NODES, values)), settled, NODES)
    figures = [("op_tran_mv", op_tran), ("icore_ua", icore * 1e6)]

    reasons = m.op_reasons(op_tran, log, icore, ityp)
    if reasons:
        sys.stderr.write("iref: no iref_vthp_ratio: %s\n" % "; ".join(reasons))
        return figures
    return figures + stack_figures(vdd, s3, g1, iref)


if __name__ == "__main__":
    sys.exit(m.bench_main("iref", measure))
