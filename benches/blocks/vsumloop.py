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
POWERUP_END, POWERUP_KEEP = "400u", "399u"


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


# Newton finds no operating point of the whole circuit at some corners (the buffer's loop), so
# the bench powers the circuit up in a transient first and hands every node's final voltage
# to the AC deck as a nodeset. The AC deck must still solve its own operating point.
def powerup_deck(env, netlist_path, code):
    lines = circuit_lines(env, netlist_path, code, "pwl(0 0 10u {vdd})")
    lines += [
        ".control",
        "set num_threads=1",
        "option numdgt=12",
        "tran 0.2u %s %s" % (POWERUP_END, POWERUP_KEEP),
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata powerup.txt all",
        'echo "%s"' % m.END_MARK,
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def final_voltages(path):
    """{node: voltage} at the last point of the power-up; only plain node voltages."""
    if not path.is_file():
        raise m.MeasureError("%s: ngspice wrote no points" % path.name)
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise m.MeasureError("%s: no points" % path.name)
    names, last = lines[0].split(), lines[-1].split()
    if len(names) != len(last) or names[0] != "time":
        raise m.MeasureError("%s: header and last row differ" % path.name)
    out = {}
    for name, value in zip(names[1:], last[1:]):
        if name.startswith("i(") or "#" in name or name.endswith("#branch"):
            continue
        node = name[2:-1] if name.startswith("v(") else name
        if not re.fullmatch(r"[A-Za-z0-9_.]+", node) or node.startswith(("n.", "@")):
            continue
        out[node] = float(value)
    for needed in ("vref", "xdut.xi.vrefc", "xdut.xi.vthn", "xdut.xi.xsum.x"):
        if needed not in out:
            raise m.MeasureError("power-up: node %s missing" % needed)
    return out


def ac_deck(env, netlist_path, code, nodes):
    lines = circuit_lines(env, netlist_path, code, "{vdd}")
    lines += [".nodeset " + " ".join("v(%s)=%.9g" % (n, v) for n, v in sorted(nodes.items()))]
    lines += [
        ".control",
        "set num_threads=1",
        "option numdgt=12",
        "op",
        "let icore = @n.xdut.xi.xsum.xmpf.nsg13_hv_pmos[ids]",
        "let ityp = v(ityp)",
        'echo "ICORE $&icore $&ityp"',
        "let vref = v(vref)",
        "let vrefc = v(xdut.xi.vrefc)",
        "let vx = v(xdut.xi.xsum.x)",
        "let vthn = v(xdut.xi.vthn)",
        'echo "NODES $&vref $&vrefc $&vx $&vthn"',
        # voltage injection, then current injection, from the same operating point
        "alterparam vac=1",
        "reset",
        "ac " + AC_SWEEP,
        "let vx1 = v(xdut.xi.xsum.df)",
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
        'echo "%s"' % m.END_MARK,
        ".endc",
        ".end",
        "",
    ]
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
    m.check_log(m.run_ngspice(env.workdir, "powerup", powerup_deck(env, netlist, code)))
    nodes = final_voltages(env.workdir / "powerup.txt")
    log = m.run_ngspice(env.workdir, "vsumloop", ac_deck(env, netlist, code, nodes))
    m.check_log(log)
    if "Transient op started" in log:
        raise m.MeasureError("no DC operating point (transient fallback)")
    icore = [ln.split()[1:] for ln in log.splitlines() if ln.startswith("ICORE ")]
    found = [ln.split()[1:] for ln in log.splitlines() if ln.startswith("NODES ")]
    if len(icore) != 1 or len(found) != 1:
        raise m.MeasureError("no core current or node voltages in the log")
    icore_a, ityp_a = (float(v) for v in icore[0])
    if not 0.5 < icore_a / ityp_a < 2:
        raise m.MeasureError("core current %g A out of its window (typical %g A)" % (icore_a, ityp_a))
    vref, vrefc, vx, vthn = (float(v) for v in found[0])
    # the operating point must be the working state: buffer following, X on VTHN
    if abs(vref - vrefc) > 0.02 or abs(vx - vthn) > 0.05:
        raise m.MeasureError("operating point off: VREF %g VREFC %g X %g VTHN %g" % (vref, vrefc, vx, vthn))
    freq, loop = read_loop(env.workdir / "loop.txt")
    pm, fu, dc, _ = phase_margin(freq, loop)
    return [
        ("pm_deg", pm),
        ("unity_mhz", fu / 1e6),
        ("dc_gain_db", 20 * math.log10(dc)),
        ("icore_ua", icore_a * 1e6),
    ]


if __name__ == "__main__":
    sys.exit(m.bench_main("vsumloop", measure))
