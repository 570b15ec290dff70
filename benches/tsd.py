import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure as m  # noqa: E402

TITLE = ("tsd: thermal-shutdown trip after the calibration at the hot insertion, its hysteresis, "
         "and OT in transients (rows tsd_trip_err, tsd_hyst, tsd_once, tsd_kick, tsd_powerup, tsd_enable)")

production = m.production
TSD_PORTS = ("ts5", "ts4", "ts3", "ts2", "ts1", "ts0", "tsen", "ot")
TS_PINS = TSD_PORTS[:6]
HOT_C = production.T2
TRIP_STEP_C = 0.25          # DC sweep step across the trip
BELOW_C = 22.0              # up-sweep starts this far below the wanted trip, past the release
ABOVE_C = 12.0
# A sweep must reach its starting state within 15 points of its first, ngspice's transient
# operating point (100 us of power-up left OT low at 152 C, tt, and the DC points held it).
SETTLE_POINTS = 15
# Largest transient step; a run that stops on a too-small step (ff, the 1 ms ramp at 130 C, near
# 1.9 V) runs again at the second.
TRAN_STEPS = ("0.5u", "0.1u")
NOISE = "trnoise(10m 2u 0 0)"       # seeded supply noise for tsd_once, in series with the supply
ONCE_END = 400e-6
RAMPS = (("10u", 400e-6), ("1m", 1.4e-3))       # tsd_powerup: ramp, run end
ENABLE_ON, ENABLE_OFF, ENABLE_END = 200e-6, 600e-6, 900e-6
KICK_WINDOW = (-5e-6, 20e-6)        # around OT's edge
ENABLE_WINDOW = 200e-6              # after each TSEN edge
OFF_SETTLE = 50e-6                  # OT may take this long to fall once TSEN is low
OT_LOW_V = 0.5                      # OT below this is low
# supply current of the comparator (its tail and its second stage) and the string's current
COMP_PROBES = ("@n.xdut.xi.xtc.xmpt1.nsg13_hv_pmos[ids]", "@n.xdut.xi.xtc.xmpl1.nsg13_hv_pmos[ids]")
LADDER_PROBE = "@n.xdut.xi.xtl.xmen.nsg13_hv_nmos[ids]"


# ---- MEASUREMENTS -------------------------------------------------------------------------

def flip_index(ot, vdd):
    """First index at which OT is high, in a sweep that starts low and stays high once set."""
    high = [v > vdd / 2 for v in ot]
    if not high:
        raise m.MeasureError("no points")
    if high[0]:
        raise m.MeasureError("OT is high at the sweep's first point: the range starts past the trip")
    if not any(high):
        raise m.MeasureError("OT never rises over the sweep: the range ends short of the trip")
    k = high.index(True)
    if not all(high[k:]):
        raise m.MeasureError("OT falls again after it rose at point %d" % k)
    return k


def crossing(xs, ys, level):
    """x at which ys first passes level, straight between the two points around it."""
    for k in range(1, len(ys)):
        a, b = ys[k - 1] - level, ys[k] - level
        if (a < 0) != (b < 0):
            return xs[k - 1] + (xs[k] - xs[k - 1]) * a / (a - b)
    raise m.MeasureError("no crossing of %g" % level)


def trip_c(temps, ot, vdd, rising, settle=0):
    """Temperature at which OT switches in a DC sweep (rising: low to high going up). The sweep may
    take up to SETTLE points to reach its starting state."""
    if len(temps) != len(ot) or len(temps) < 2:
        raise m.MeasureError("sweep of %d temperatures and %d OT values" % (len(temps), len(ot)))
    start = [(v > vdd / 2) != rising for v in ot]
    if True not in start[:settle + 1]:
        raise m.MeasureError("OT is not %s within the sweep's first %d points" %
                             ("low" if rising else "high", settle + 1))
    k0 = start.index(True)
    k = k0 + flip_index(ot[k0:] if rising else [vdd - v for v in ot[k0:]], vdd)
    return crossing(temps[k - 1:k + 1], ot[k - 1:k + 1], vdd / 2)


def rising_edges(ot, vdd):
    """Rising edges of OT, counted with thresholds at 30 and 70 % of vdd."""
    edges, high = 0, ot[0] > 0.7 * vdd if ot else False
    for v in ot:
        if not high and v > 0.7 * vdd:
            high, edges = True, edges + 1
        elif high and v < 0.3 * vdd:
            high = False
    return edges


def excursion_mv(times, v, t0, t1):
    """Largest |v - v(t0)| over t0..t1, mV."""
    if not times or times[0] > t0 or times[-1] < t1:
        raise m.MeasureError("window %g..%g s outside the run %g..%g s" % (t0, t1, times[0], times[-1]))
    ref = crossing_value(times, v, t0)
    return max(abs(x - ref) for t, x in zip(times, v) if t0 <= t <= t1) * 1e3


def crossing_value(times, v, t):
    for k in range(1, len(times)):
        if times[k] >= t:
            f = (t - times[k - 1]) / (times[k] - times[k - 1]) if times[k] > times[k - 1] else 1.0
            return v[k - 1] + f * (v[k] - v[k - 1])
    raise m.MeasureError("time %g s past the run" % t)


# ---- DECKS -------------------------------------------------------------------------------

def pin_lines(slope_code, ts, supply="{vdd}", tsen="{vdd}"):
    """Supply, trim pins, TS pins (a code, or a B-source expression per pin) and TSEN."""
    lines = m.supply_and_pins(supply, slope_code)
    for k, pin in enumerate(TS_PINS):
        if isinstance(ts, int):
            lines.append("V%s %ss 0 %s" % (pin, pin, "{vdd}" if (ts >> (5 - k)) & 1 else "0"))
        else:
            lines.append("B%s %ss 0 V = %s" % (pin, pin, ts[k]))
        lines.append("R%s %ss %s 10k" % (pin, pin, pin))
    return lines + ["Vtsen tsens 0 %s" % tsen, "Rtsen tsens tsen 10k", "Cot ot 0 1p"]


def ramp_pins(slope_code, ts, rise, noise=False, tsen=None):
    """A supply ramp from 0 (with the seeded noise in series if NOISE), the static pins through
    10 kohm to the ramping supply or to ground, as on the chip; TSEN from its own source if given."""
    lines = ["Vsup vsup 0 pwl(0 0 %s {vdd})" % rise,
             "Vnoise vsup vsupn dc 0 %s" % NOISE if noise else "Vnoise vsup vsupn dc 0",
             "Rsup vsupn vdd_ic 1"]
    for pin, b in zip(("t4", "t3", "t2", "t1", "t0"), m.bits(slope_code)):
        lines.append("R%s %s %s 10k" % (pin, "vdd_ic" if b else "0", pin))
    for k, pin in enumerate(TS_PINS):
        lines.append("R%s %s %s 10k" % (pin, "vdd_ic" if (ts >> (5 - k)) & 1 else "0", pin))
    lines += ["Vtsen tsens 0 %s" % tsen, "Rtsen tsens tsen 10k"] if tsen else ["Rtsen vdd_ic tsen 10k"]
    return lines + ["Cot ot 0 1p"]


def deck(env, title, pins, control):
    return "\n".join([
        "* " + title,
        '.include "%s"' % env.header,
        '.include "%s"' % env.netlist,
        '.include "%s"' % env.top,
    ] + pins + [
        "xdut vdd_ic 0 vref t4 t3 t2 t1 t0 %s alcvtref" % " ".join(TSD_PORTS),
        "Cl vref 0 100p",
        ".options method=gear reltol=1e-4 rshunt=1e12",
        ".nodeset v(xdut.xi.xbuf.x)=0.6 v(xdut.xi.xbuf.d)=0.9",
        m.SOURCE_STEPPING,
        # The trip is a jump: the comparator, the Schmitt trigger and the tap switch over between
        # two points, and Newton needs more than its 50 iterations to follow (sf, 139.4 C).
        ".options itl2=500",
        ".control",
        "set num_threads=1",
        # A DC sweep starts from ngspice's transient operating point. 100 us of power-up ends
        # with the filter's release delay and capacitor still charging, and the sweep's DC points
        # then hold those nodes where they were (the flip two codes late at sf, 125 C); 500 us
        # ends with every node of the sense settled.
        "optran 1 1 1 0.2u 500u 0",
        "option numdgt=12",
        "set wr_singlescale",
        "set wr_vecnames",
    ] + control + ['echo "%s"' % m.END_MARK, ".endc", ".end", ""])


def run(env, name, text, files, vectors, scale):
    for f in files:
        (env.workdir / f).unlink(missing_ok=True)
    log = m.run_ngspice(env.workdir, name, text)
    m.check_log(log)
    out = []
    for f in files:
        path = env.workdir / f
        if not path.is_file():
            raise m.MeasureError("%s: ngspice wrote no points" % f)
        out.append(m.parse_wrdata(path.read_text(), vectors, f, scale))
    return out


def calibrate(env, slope_code, readings):
    """Flip code at HOT_C (codes from 63 down, the tap rising) and the calibrated code."""
    # code 63 twice: the first point is ngspice's transient operating point, not a DC one
    order = [production.TSD_CODE_MAX] + list(range(production.TSD_CODE_MAX, -1, -1))
    ts = ["pwl(v(idx), %s)" % ", ".join("%d, %s" % (i, "{vdd}" if (c >> (5 - k)) & 1 else "0")
                                         for i, c in enumerate(order)) for k in range(6)]
    vectors = ("v(idx)", "v(ot)", "v(vref)")
    control = ["save " + " ".join(vectors),
               "dc Vidx 0 %d 1 temp %g %g 1" % (len(order) - 1, HOT_C, HOT_C),
               "wrdata tsd_cal.txt " + " ".join(vectors)]
    text = deck(env, TITLE + ": calibration", pin_lines(slope_code, ts) + ["Vidx idx 0 0"], control)
    (cols,) = run(env, "tsd_cal", text, ["tsd_cal.txt"], vectors, "v-sweep")
    idx, ot = cols[1], cols[2]
    if [round(i) for i in idx] != list(range(len(order))):
        raise m.MeasureError("tsd_cal.txt: codes %s are not the 64 in turn" % idx)
    flip = order[1 + flip_index(ot[1:], env.vdd)]
    x, code = production.tsd_code(flip, slope_code, *readings)
    return flip, x, code


def trip_sweeps(env, slope_code, code):
    lo, hi = production.TSD_TRIP_C - BELOW_C, production.TSD_TRIP_C + ABOVE_C
    vectors = ("v(ot)", "v(vref)") + COMP_PROBES + (LADDER_PROBE,)
    control = ["save " + " ".join(vectors),
               "dc temp %g %g %g" % (lo, hi, TRIP_STEP_C),
               "wrdata tsd_up.txt " + " ".join(vectors),
               "destroy all",
               "reset",
               "save " + " ".join(vectors),
               "dc temp %g %g %g" % (hi, lo, -TRIP_STEP_C),
               "wrdata tsd_down.txt " + " ".join(vectors)]
    text = deck(env, TITLE + ": trip", pin_lines(slope_code, code), control)
    up, down = run(env, "tsd_trip", text, ["tsd_up.txt", "tsd_down.txt"], vectors, m.SCALE)
    comp_a = max(abs(a) + abs(b) for cols in (up, down) for a, b in zip(cols[3], cols[4]))
    ladder_a = max(abs(i) for cols in (up, down) for i in cols[5])
    return (trip_c(up[0], up[1], env.vdd, True, SETTLE_POINTS),
            trip_c(down[0], down[1], env.vdd, False, SETTLE_POINTS),
            comp_a * 1e6, ladder_a * 1e6)


def transient(env, name, temp_c, pins, stop_s):
    vectors = ("v(ot)", "v(vref)", "v(tsen)")
    for step in TRAN_STEPS:
        control = ["option temp=%g" % temp_c,
                   "save " + " ".join(vectors),
                   "tran %s %g 0 %s" % (step, stop_s, step),
                   "wrdata %s.txt %s" % (name, " ".join(vectors))]
        text = deck(env, TITLE + ": " + name, pins, control)
        try:
            (cols,) = run(env, name, text, [name + ".txt"], vectors, "time")
        except m.MeasureError as e:
            log = (env.workdir / (name + ".log")).read_text() if (env.workdir / (name + ".log")).is_file() else ""
            if m.TIMESTEP_NOTE not in log or step == TRAN_STEPS[-1]:
                raise
            sys.stderr.write("note: %s: %s; run again with a %s step\n" % (name, e, TRAN_STEPS[-1]))
            continue
        if abs(cols[0][-1] - stop_s) > 1e-9:
            raise m.MeasureError("%s: ended at %g s, not %g s" % (name, cols[0][-1], stop_s))
        return cols


def transients(env, slope_code, code, trip_up):
    figures = []
    # tsd_once and tsd_kick: 1 C past the trip with supply noise, and 1 C inside it
    noisy = ramp_pins(slope_code, code, "10u", noise=True)
    t, ot, vref, _ = transient(env, "tsd_hot", trip_up + 1, noisy, ONCE_END)
    figures.append(("once_hot_edges", rising_edges(ot, env.vdd)))
    if ot[-1] < env.vdd / 2:
        raise m.MeasureError("tsd_hot: OT is low at the end, 1 C past the trip")
    edge = crossing(t, ot, env.vdd / 2)
    figures.append(("kick_mv", excursion_mv(t, vref, edge + KICK_WINDOW[0], edge + KICK_WINDOW[1])))
    t, ot, _, _ = transient(env, "tsd_cold", trip_up - 1, noisy, ONCE_END)
    figures.append(("once_cold_edges", rising_edges(ot, env.vdd)))

    # tsd_powerup: both ramps, 10 C below the trip
    peaks = []
    for rise, stop in RAMPS:
        t, ot, _, _ = transient(env, "tsd_ramp_" + rise, trip_up - 10, ramp_pins(slope_code, code, rise), stop)
        peaks.append(max(ot))
    figures.append(("powerup_ot_v", max(peaks)))

    # tsd_enable: 10 C past the trip, the sense off, on, off
    tsen = "pwl(0 0 %g 0 %g {vdd} %g {vdd} %g 0)" % (ENABLE_ON, ENABLE_ON + 1e-6, ENABLE_OFF, ENABLE_OFF + 1e-6)
    pins = ramp_pins(slope_code, code, "10u", tsen=tsen)
    t, ot, vref, _ = transient(env, "tsd_enable", trip_up + 10, pins, ENABLE_END)
    off = [v for tt, v in zip(t, ot) if tt < ENABLE_ON or tt > ENABLE_OFF + OFF_SETTLE]
    figures.append(("enable_off_ot_v", max(off)))
    figures.append(("enable_mv", max(excursion_mv(t, vref, ENABLE_ON - 5e-6, ENABLE_ON + ENABLE_WINDOW),
                                     excursion_mv(t, vref, ENABLE_OFF - 5e-6, ENABLE_OFF + ENABLE_WINDOW))))
    return figures


def measure(env):
    first, _, _ = m.simulate(env, "tsd_proc", TITLE + ": slope trim", m.procedure_runs())
    _, slope_code = m.procedure(first["proc_c00"], first["proc_c31"])
    readings = (first["proc_c00"].vref[0], first["proc_c00"].vref[1],
                first["proc_c31"].vref[0], first["proc_c31"].vref[1])
    flip, x, code = calibrate(env, slope_code, readings)
    trip_up, trip_down, comp_ua, ladder_ua = trip_sweeps(env, slope_code, code)
    figures = [("slope_code", slope_code), ("flip_code", flip), ("code_unclamped", x), ("code", code),
               ("trip_c", trip_up), ("trip_err_c", abs(trip_up - production.TSD_TRIP_C)),
               ("release_c", trip_down), ("hyst_c", trip_up - trip_down),
               ("comp_ua", comp_ua), ("ladder_ua", ladder_ua)]
    if not env.seed:
        figures += transients(env, slope_code, code, trip_up)
    return figures


if __name__ == "__main__":
    sys.exit(m.bench_main("tsd", measure))
