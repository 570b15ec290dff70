import dataclasses
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import measure as m  # noqa: E402

TITLE = "curvature: second-order coefficient of VREF with and without vsum's curvature term MPCT (DV-5)"

CODE = 16
TERM = re.compile(r"^XMPCT$", re.IGNORECASE)
TERM_NET = "G25"
TERM_PROBE = "@n.xdut.xi.xsum.xmpct.nsg13_hv_pmos[ids]"
VECTORS = m.VECTORS + (TERM_PROBE,)
T_READ_C = 27.0


def without_term(text):
    """The cells' netlist with MPCT's drain on VSS instead of G25: the same device and load on PB,
    none of its current in the gate chain. Fails unless vsum holds exactly one MPCT on G25."""
    out, in_vsum, moved = [], False, 0
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower() == ".subckt":
            in_vsum = len(tokens) > 1 and tokens[1].lower() == "vsum"
        elif tokens and tokens[0].lower() == ".ends":
            in_vsum = False
        elif in_vsum and tokens and TERM.match(tokens[0]):
            if len(tokens) < 5 or tokens[1].upper() != TERM_NET:
                raise m.MeasureError("%s: drain is not %s" % (tokens[0], TERM_NET))
            tokens[1] = "VSS"
            line = " ".join(tokens)
            moved += 1
        out.append(line)
    if moved != 1:
        raise m.MeasureError("netlist: %d curvature devices in vsum, expected 1" % moved)
    return "\n".join(out) + "\n"


def sweep(env, name):
    """VREF and MPCT's current over -40..125 C at CODE; source stepping first, then ngspice's chain."""
    run = m.Run(name, CODE, m.GRID_5C)
    path = env.workdir / (name + ".txt")
    for options in (m.SOURCE_STEPPING, ""):
        path.unlink(missing_ok=True)
        try:
            deck = m.deck_text(TITLE, env.header, env.netlist, env.top, [run], options, VECTORS)
            log = m.run_ngspice(env.workdir, name, deck)
            m.check_log(log)
            if not path.is_file():
                raise m.MeasureError("%s: ngspice wrote no points" % path.name)
            cols = m.parse_wrdata(path.read_text(), VECTORS, path.name)
            break
        except m.MeasureError as e:
            if not options:
                raise
            sys.stderr.write("note: %s: failed with source stepping first (%s); run again\n" % (name, e))
    rising = len(cols[0]) > 1 and cols[0][0] > cols[0][-1]
    term = list(reversed(cols[-1])) if rising else cols[-1]
    sw = m.sweep_of_columns(CODE, cols[:-1])
    m.check_sweep(sw, m.GRID_5C, env.vdd, env.corner)
    return sw, term


def at_temperature(temps, values, t):
    """values read straight between the two grid points around t."""
    for k in range(len(temps) - 1):
        if temps[k] <= t <= temps[k + 1]:
            share = (t - temps[k]) / (temps[k + 1] - temps[k])
            return values[k] + share * (values[k + 1] - values[k])
    raise m.MeasureError("%g C is off the grid %g..%g C" % (t, temps[0], temps[-1]))


def measure(env):
    built, term = sweep(env, "built")
    netlist = env.workdir / "cells_without_term.spice"
    netlist.write_text(without_term(env.netlist.read_text()))
    plain, _ = sweep(dataclasses.replace(env, netlist=netlist), "without")

    term_ua = at_temperature(built.temps, term, T_READ_C) * 1e6
    if not term_ua > 0:
        raise m.MeasureError("MPCT carries %g uA at %g C" % (term_ua, T_READ_C))
    a2 = m.second_order(built.temps, built.vref) * 1e6
    a2_without = m.second_order(plain.temps, plain.vref) * 1e6
    return [
        ("a2_uv_k2", a2),
        ("a2_without_uv_k2", a2_without),
        ("term_ua", term_ua),
        ("a2_per_ua", (a2 - a2_without) / term_ua),
        ("box_tc_ppm", m.box_tc_ppm(built.temps, built.vref)),
    ]


if __name__ == "__main__":
    sys.exit(m.bench_main("curvature", measure))
