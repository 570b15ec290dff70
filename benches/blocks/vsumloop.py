import cmath
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import measure as m  # noqa: E402

TITLE = "vsumloop: phase margin of vsum's flipped-follower loop, Tian's probe at the shunt's gate (row vsum_phase_margin, R5)"

# The loop is broken where DF drives the gate of the shunt MSH. The probe goes into a copy of the
# vsum subcircuit: the shunt's gate moves to SG, a 0 V source joins SG to DF and a 0 A source
# feeds DF. Every other device is the netlist's own.
SHUNT = re.compile(r"^XMSH\w*$", re.IGNORECASE)
BREAK_NET = "DF"
PROBE_LINES = ["Vprobe SG DF dc 0 ac {vac}", "Iprobe 0 DF dc 0 ac {iac}"]
AC_SWEEP = "dec 40 10 10g"
NODES = m.compared_nodes("xdut.xi.")
VTHN = "xdut.xi.vthn"
FIGURE_MARK = "acfig"


def opened_netlist(text):
    """The cells' netlist with the probe in vsum; fails unless exactly one block is vsum and
    every shunt's gate is DF."""
    out, in_vsum, blocks, shunts = [], False, 0, 0
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower() == ".subckt" and len(tokens) > 1 and tokens[1].lower() == "vsum":
            in_vsum, blocks = True, blocks + 1
            out.append(line)
            out.extend(PROBE_LINES)
            continue
        if in_vsum and tokens and tokens[0].lower() == ".ends":
            in_vsum = False
        if in_vsum and tokens and SHUNT.match(tokens[0]):
            if len(tokens) < 5 or tokens[2].upper() != BREAK_NET:
                raise m.MeasureError("shunt %s: gate is not %s" % (tokens[0], BREAK_NET))
            tokens[2] = "SG"
            line = " ".join(tokens)
            shunts += 1
        out.append(line)
    if blocks != 1 or shunts == 0:
        raise m.MeasureError("netlist: %d vsum blocks, %d shunt devices" % (blocks, shunts))
    return "\n".join(out) + "\n"


def code_bits(code):
    return [(code >> bit) & 1 for bit in (4, 3, 2, 1, 0)]


def circuit_lines(env, netlist_path, code, supply):
    lines = [
        "* " + TITLE,
        '.include "%s"' % env.header,
        '.include "%s"' % netlist_path,
        '.include "%s"' % env.top,
        '.include "%s"' % (Path(__file__).resolve().parent.parent / "icore_window.inc"),
        ".param vac=0 iac=0",
        "Vsup vsup 0 " + supply,
        "Rsup vsup vdd_ic 1",
    ]
    for pin, bit in zip(("t4", "t3", "t2", "t1", "t0"), code_bits(code)):
        lines.append("V%s %sd 0 %s" % (pin, pin, "{vdd}" if bit else "0"))
        lines.append("R%s %sd %s 10k" % (pin, pin, pin))
    lines += [
        "xdut vdd_ic 0 vref t4 t3 t2 t1 t0 alcvtref",
        "Cl vref 0 100p",
        ".options method=gear reltol=1e-4 rshunt=1e12",
    ]
    return lines


# Route to the operating point: Newton finds none of the whole circuit at some corners (the
# buffer's loop), so the bench powers the circuit up first and hands every node's settled voltage
# to the AC deck as a nodeset; op and both ac runs start from them.
def ac_deck(env, netlist_path, code, settled):
    lines = circuit_lines(env, netlist_path, code, "{vdd}") + [m.nodeset_line(settled)]
    lines += [
        ".control",
        "set num_threads=1",
        "option numdgt=12",
        "op",
    ]
    lines += m.print_lines(m.OP_MARK, ["v(%s)" % n for n in NODES + (VTHN,)] + [m.ICORE_PROBE, "v(ityp)"])
    lines += [
        # voltage injection, then current injection; each ac solves its operating point again
        "alterparam vac=1",
        "reset",
        "ac " + AC_SWEEP,
        "let icore_first = " + m.ICORE_PROBE,
        "let vx1 = v(xdut.xi.df)",
        "alterparam vac=0",
        "alterparam iac=1",
        "reset",
        "ac " + AC_SWEEP,
        "let iy2 = -i(v.xdut.xi.xsum.vprobe)",
        "let tv = -ac1.vx1 / (ac1.vx1 + 1)",
        "let ti = (1 - iy2) / iy2",
        "let loop = (tv * ti - 1) / (tv + ti + 2)",
        "let fr = real(frequency)",
        "let lre = real(loop)",
        "let lim = imag(loop)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata loop.txt fr lre lim",
    ]
    lines += m.print_lines(FIGURE_MARK, ["ac1.icore_first", m.ICORE_PROBE])
    lines += ['echo "%s"' % m.END_MARK, ".endc", ".end", ""]
    return "\n".join(lines)


def phase_margin(freq, loop):
    """(pm_deg, f_unity, dc gain). Phase is unwrapped from the lowest frequency; the margin is
    taken at the first fall of |T| through 1. A loop gain under 1 at every frequency has no
    crossover: 180 degrees."""
    if len(freq) < 10 or len(freq) != len(loop):
        raise m.MeasureError("loop data: %d points" % len(freq))
    if any(not (math.isfinite(abs(t))) for t in loop):
        raise m.MeasureError("loop data: not finite")
    if loop[0].real <= 0:
        raise m.MeasureError("loop gain at %g Hz is %s: not a negative-feedback loop" % (freq[0], loop[0]))
    phase, last = [], 0.0
    for t in loop:
        p = math.degrees(cmath.phase(t))
        while p - last > 180:
            p -= 360
        while p - last < -180:
            p += 360
        phase.append(p)
        last = p
    mag = [abs(t) for t in loop]
    for k in range(1, len(freq)):
        if mag[k - 1] >= 1 > mag[k]:
            share = math.log(mag[k - 1]) / (math.log(mag[k - 1]) - math.log(mag[k]))
            ph = phase[k - 1] + share * (phase[k] - phase[k - 1])
            fu = freq[k - 1] * (freq[k] / freq[k - 1]) ** share
            return 180 + ph, fu, mag[0], phase
    if max(mag) < 1:
        return 180.0, 0.0, mag[0], phase
    raise m.MeasureError("loop gain does not fall through 1 below %g Hz" % freq[-1])


def read_loop(path):
    """Frequency and complex loop gain from wrdata columns: frequency, fr, lre, lim."""
    if not path.is_file():
        raise m.MeasureError("%s: ngspice wrote no points" % path.name)
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["frequency", "fr", "lre", "lim"]:
        raise m.MeasureError("%s: unexpected header" % path.name)
    freq, loop = [], []
    for k, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if len(tokens) != 4:
            raise m.MeasureError("%s line %d: %d fields" % (path.name, k, len(tokens)))
        _, f, re_part, im_part = (float(t) for t in tokens)
        freq.append(f)
        loop.append(complex(re_part, im_part))
    return freq, loop


def measure(env):
    value = float(os.environ.get("SIGNOFF_CODE", "0"))
    code = int(value)
    if code != value or not 0 <= code <= 31:
        raise m.MeasureError("code %r" % os.environ.get("SIGNOFF_CODE"))
    netlist = env.workdir / "cells_opened.spice"
    netlist.write_text(opened_netlist(env.netlist.read_text()))
    for name in ("powerup.txt", "loop.txt"):
        (env.workdir / name).unlink(missing_ok=True)
    settled = m.powerup(env.workdir, "powerup", circuit_lines(env, netlist, code, m.POWERUP_SUPPLY),
                        NODES + (VTHN,))
    log = m.run_ngspice(env.workdir, "vsumloop", ac_deck(env, netlist, code, settled))
    m.check_log(log)
    values = m.printed(log, m.OP_MARK, len(NODES) + 3)
    icore, ityp = values[-2:]
    icore_first, icore_second = m.printed(log, FIGURE_MARK, 2)
    op = dict(zip(NODES + (VTHN,), values))
    op_tran = m.op_tran_mv(op, settled, NODES)
    figures = [("op_tran_mv", op_tran), ("icore_ua", icore * 1e6)]

    reasons = m.op_reasons(op_tran, log, icore, ityp, [icore_first, icore_second])
    # the operating point must be the working state: buffer following, X on VTHN
    vref, vrefc, vx, vthn = op["vref"], op[NODES[1]], op[NODES[2]], op[VTHN]
    if abs(vref - vrefc) > 0.02 or abs(vx - vthn) > 0.05:
        reasons.append("operating point off: VREF %g VREFC %g X %g VTHN %g" % (vref, vrefc, vx, vthn))
    if reasons:
        sys.stderr.write("vsumloop: no pm_deg: %s\n" % "; ".join(reasons))
        return figures
    freq, loop = read_loop(env.workdir / "loop.txt")
    pm, fu, dc, _ = phase_margin(freq, loop)
    return figures + [
        ("pm_deg", pm),
        ("unity_mhz", fu / 1e6),
        ("dc_gain_db", 20 * math.log10(dc)),
    ]


if __name__ == "__main__":
    sys.exit(m.bench_main("vsumloop", measure))
