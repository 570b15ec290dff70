import os
import re
import sys
from collections import defaultdict
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
NETLIST = Path(os.environ.get("CORE_NETLIST", ROOT / "build" / "netlist" / "core.spice"))
OUT = Path(os.environ.get("CORE_GDS", ROOT / "build" / "layout" / "core.gds"))
PORTS = "VDD VSS PB PC N2 VTHN SEN IREF I25 DF X T4 T3 T2 T1 T0".split()

# LAYERS
ACTIV, GATPOLY, CONT, PSD, NWELL, NBULAY, TGO = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (32, 0), (44, 0)
M1, V1, M2, V2, M3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
PIN = {M1: (8, 2), M2: (10, 2), M3: (30, 2)}
TEXT = {M1: (8, 25), M2: (10, 25), M3: (30, 25)}

# GEOMETRY, um
GAP = 0.42              # MOS to MOS of one kind; pSD is filled across it between PMOS
TAP_GAP = 0.60          # either side of a tie
RES_GAP = 1.00          # either side of a resistor
KIND_GAP = 2.50         # NMOS part to PMOS part of one row: ptap to well, nBuLay to N+
WELL_GAP = 2.20         # NMOS active to PMOS active across a channel
TRACK_W = 0.20
TRACK_PITCH = 0.42
SPINE_W = 0.20
SPINE_PITCH = 0.42
EDGE = 0.30             # active edge or gate bar to the nearest track centre
STUB_CLEAR = 0.45       # stubs closer than this from the two sides of a channel need ordered tracks
M2_SPACE = 0.22
M2_MIN_LENGTH = 0.75    # Mn.d at the track width
BAR = 0.48              # active edge to the far edge of the gate bar
TAP_EVERY = 36.0        # longest run between two ties: its middle lies 18 um from one (LU.a, LU.b 20 um)
RING_W = 0.8
GRID = 0.01             # item origins; the kit's drawing grid is 5 nm


def fail(message):
    print(f"core.py: {message}", file=sys.stderr)
    sys.exit(1)


def um(value):
    return int(round(value * 1000))


# NETLIST

def read_netlist(path):
    subckts, top = {}, None
    current = None
    for raw in Path(path).read_text().splitlines():
        line = raw.strip()
        if line.startswith("**.subckt"):
            top = line.split()[1]
            current = subckts.setdefault(top, {"ports": line.split()[2:], "lines": []})
        elif line.lower().startswith(".subckt"):
            words = line.split()
            current = subckts.setdefault(words[1], {"ports": words[2:], "lines": []})
        elif line.lower().startswith((".ends", "**.ends")):
            current = None
        elif current is not None and line and not line.startswith(("*", ".")):
            current["lines"].append(line)
    top = top or ("core" if "core" in subckts else None)
    if top is None:
        fail(f"no subcircuit core in {path}")
    return top, subckts


def flatten(top, subckts):
    devices = []

    def walk(name, prefix, mapping):
        for line in subckts[name]["lines"]:
            words = line.split()
            values = dict(w.split("=", 1) for w in words if "=" in w)
            plain = [w for w in words if "=" not in w]
            model = plain[-1]
            nets = [mapping.get(n, prefix + n) for n in plain[1:-1]]
            if model in subckts:
                walk(model, prefix + plain[0].lower() + "/", dict(zip(subckts[model]["ports"], nets)))
            elif model in ("sg13_hv_nmos", "sg13_hv_pmos"):
                d, g, s, b = nets
                devices.append(dict(name=prefix + plain[0].lower(), kind=model[8], d=d, g=g, s=s, b=b,
                                    w=size(values["w"]), l=size(values["l"]), ng=int(values.get("ng", 1))))
            elif model in ("rppd", "rhigh"):
                devices.append(dict(name=prefix + plain[0].lower(), kind="r", model=model, a=nets[0], b=nets[1],
                                    w=size(values["w"]), l=size(values["l"]), bends=int(values.get("b", 0))))
            else:
                fail(f"{plain[0]} is a {model}, which this layout does not draw")

    walk(top, "", {p: p for p in subckts[top]["ports"]})
    return devices


def size(text):
    match = re.fullmatch(r"([0-9.e+-]+)(u|n)?", text)
    return float(match[1]) * {"u": 1, "n": 1e-3, None: 1e6}[match[2]]


# DRAWING

class Core:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("core")
        self.lib = pya.Library.library_by_name("SG13_dev")
        if self.lib is None:
            fail("the kit's PCell library SG13_dev is not loaded (set KLAYOUT_PATH)")
        self.pcells = {}

    def box(self, layer, x1, y1, x2, y2, trans=None):
        shape = pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
        self.top.shapes(self.layout.layer(*layer)).insert(trans * shape if trans else shape)

    def label(self, layer, net, x, y):
        self.box(PIN[layer], x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.top.shapes(self.layout.layer(*TEXT[layer])).insert(pya.Text(net, pya.Trans(pya.Point(um(x), um(y)))))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", {k: v for k, v in params.items()})
            if cell is None:
                fail(f"PCell {name} {params} was not made")
            self.pcells[key] = cell
        return self.pcells[key]

    def place(self, cell, trans):
        self.top.insert(pya.CellInstArray(cell.cell_index(), trans))

    def via1(self, x, y):
        self.box(V1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(M1, x - 0.145, y - 0.105, x + 0.145, y + 0.105)

    def via2(self, x, y):
        self.box(V2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


class Mos:
    """One PCell: ng fingers of finger_w by l; strips[k] is the net on source/drain strip k (ng + 1 of them).
    In row coordinates: x along the row, v from the strip edge into the row (the gate bar at the far side)."""

    def __init__(self, kind, finger_w, l, strips, gate, name, dummy=False):
        self.kind, self.finger_w, self.l, self.strips, self.gate, self.name = kind, finger_w, l, strips, gate, name
        self.dummy = dummy
        self.ng = len(strips) - 1
        self.pitch = l + 0.38
        self.width = self.ng * self.pitch + 0.30
        self.lift = 0.0         # fingers raised off the strip edge, to centre a narrow unit on its array

    def strip_x(self, k):
        return self.x + 0.15 + k * self.pitch

    def gate_x(self):
        return self.x + 0.34 + (self.ng // 2) * self.pitch + self.l / 2

    @property
    def stub_v(self):
        return self.lift + 0.1

    def draw(self, core, trans):
        x, fw = self.x, self.finger_w
        trans = trans * pya.Trans(0, um(self.lift))
        cell = core.pcell("nmosHV" if self.kind == "n" else "pmosHV", w=f"{fw * self.ng:.3f}u",
                          l=f"{self.l:.3f}u", ng=str(self.ng))
        core.place(cell, trans * pya.Trans(um(x), 0))

        # gate bar beyond the fingers, one contact a finger
        last = x + 0.34 + (self.ng - 1) * self.pitch
        core.box(GATPOLY, x + 0.34, fw + 0.18, last + self.l, fw + 0.48, trans)
        for k in range(self.ng):
            cx = x + 0.34 + k * self.pitch + self.l / 2
            core.box(CONT, cx - 0.08, fw + 0.25, cx + 0.08, fw + 0.41, trans)
        left = x + 0.07 if self.dummy else x + 0.34 + self.l / 2 - 0.13
        core.box(M1, left, fw + 0.21, last + self.l / 2 + 0.13, fw + 0.45, trans)
        if self.dummy:
            # gate tied to the first strip on Metal1: a dummy needs no gate track
            core.box(M1, x + 0.07, fw - 0.2, x + 0.23, fw + 0.45, trans)


class Res:
    """An rppd or rhigh lying along the row (the PCell turned a quarter), a terminal at each end."""

    def __init__(self, device):
        if device["bends"]:
            fail(f"{device['name']}: a bent resistor is not drawn")
        self.model, self.w, self.l, self.name = device["model"], device["w"], device["l"], device["name"]
        self.strips, self.gate, self.dummy = [device["a"], device["b"]], None, False
        self.kind, self.width, self.finger_w, self.ng = "r", self.l + 1.22, 0.9, 1
        self.stub_v, self.lift = 0.45, 0.0

    def strip_x(self, k):
        return self.x + (0.33 if k == 0 else self.l + 0.89)

    def draw(self, core, trans):
        cell = core.pcell(self.model, w=f"{self.w:.3f}u", l=f"{self.l:.3f}u", b="0")
        core.place(cell, trans * pya.Trans(3, False, um(self.x + 0.61), um(0.7)))


class Tap:
    """Substrate tie (ptap1) among NMOS, well tie (ntap1) among PMOS."""

    def __init__(self, kind, height, net):
        self.kind, self.strips, self.gate, self.name, self.dummy = kind, [net], None, f"tap_{net}", False
        self.width = 1.0
        self.finger_w = max(height, 1.0)     # an ntap1 under 1 um breaks NBL.a
        self.stub_v = self.finger_w / 2      # the PCell's Metal1 starts higher on a taller tie
        self.lift = 0.0

    def strip_x(self, k):
        return self.x + 0.5

    def draw(self, core, trans):
        cell = core.pcell("ptap1" if self.kind == "n" else "ntap1", w="1u", l=f"{self.finger_w:.3f}u")
        core.place(cell, trans * pya.Trans(um(self.x), 0))


def well(item):
    return "p" if item.kind == "p" else "n"


def rail(kind):
    return "VDD" if kind == "p" else "VSS"


def dummy(kind, finger_w, l, ng=1):
    return Mos(kind, finger_w, l, [rail(kind)] * (ng + 1), rail(kind), "dummy", dummy=True)


def tie(kind, height):
    return Tap(kind, min(height, 2.0), rail(kind))


def gap(a, b):
    if well(a) != well(b):
        return KIND_GAP
    if isinstance(a, Tap) or isinstance(b, Tap):
        return TAP_GAP
    if isinstance(a, Res) or isinstance(b, Res):
        return RES_GAP
    return GAP


# ROWS

class Row:
    """Items along x; flip turns the row over, so its strips face up and its gates down."""

    def __init__(self, items, flip=False):
        self.items, self.flip = items, flip
        self.height = max(item.lift + item.finger_w for item in items)

    def natural(self):
        return sum(i.width for i in self.items) + sum(gap(a, b) for a, b in zip(self.items, self.items[1:]))

    def place_x(self, length):
        """Items from x = 0, the slack shared out evenly between them so the row ends at length."""
        spare = length - self.natural()
        if spare < -1e-6:
            fail(f"a row of {self.natural():.2f} um does not fit in {length:.2f} um")
        share = spare / max(len(self.items) - 1, 1)
        x = 0.0
        for a, b in zip(self.items, self.items[1:] + [None]):
            a.x = round(x / GRID) * GRID
            if b is not None:
                x += a.width + gap(a, b) + share

    def side(self, which):
        """'strip' or 'gate' as 'low' or 'high'."""
        return ("high" if which == "strip" else "low") if self.flip else ("low" if which == "strip" else "high")

    def reach(self):
        return self.height + BAR


def with_taps(items, kind, every=TAP_EVERY):
    """A tie at each end and wherever a run of devices would pass every um; the ties mirror about the
    middle, so an array keeps its symmetry."""
    height = max(i.finger_w for i in items)
    widths = [i.width + GAP for i in items]
    n, half = len(items), len(items) // 2

    # cut k puts a tie before item k; the left half greedily, the right half its mirror
    cuts, run = set(), 0.0
    for k in range(half):
        if run and run + widths[k] > every:
            cuts.add(k)
            run = 0.0
        run += widths[k]
    if 2 * run + sum(widths[half:n - half]) > every:
        cuts |= {half, n - half}
    cuts |= {n - k for k in cuts}
    out = [tie(kind, height)]
    for k, item in enumerate(items):
        if k in cuts:
            out.append(tie(kind, height))
        out.append(item)
    return out + [tie(kind, height)]


def packed(items, kind, every=TAP_EVERY):
    """Loose devices with a tie at each end and between them wherever a run would pass every um."""
    height = max(i.finger_w for i in items)
    out, run = [tie(kind, height)], 0.0
    for item in items:
        if run and run + item.width > every:
            out.append(tie(kind, height))
            run = 0.0
        out.append(item)
        run += item.width + GAP
    return out + [tie(kind, height)]


# ROUTING

def channel_tracks(pins, spined):
    """Tracks for one channel: pins[net] = (x of stubs from below, x of stubs from above).
    Left-edge packing with the vertical order that stubs from the two sides impose; a net caught in a
    cycle of that order gets one track for each side (both reach its spine)."""
    parts = {net: ["both"] for net in pins}
    while True:
        units = [(net, part) for net in pins for part in parts[net]]

        def xs(unit, side):
            net, part = unit
            return pins[net][side] if part in ("both", ("lo", "hi")[side]) else []

        below = {u: set() for u in units}
        for u in units:
            for w in units:
                if u[0] != w[0] and any(abs(a - b) < STUB_CLEAR for a in xs(u, 0) for b in xs(w, 1)):
                    below[w].add(u)

        def span(unit):
            points = xs(unit, 0) + xs(unit, 1)
            start, stop = min(points) - 0.15, max(points) + 0.15
            return start, (float("inf") if unit[0] in spined else max(stop, start + M2_MIN_LENGTH))

        track, placed, todo = 0, {}, set(units)
        while todo:
            ready = sorted((u for u in todo if below[u] <= set(placed)), key=lambda u: (span(u)[0], u))
            if not ready:
                break
            end = -float("inf")
            for u in ready:
                start, stop = span(u)
                if start >= end + M2_SPACE:
                    placed[u] = track
                    end = stop
            todo -= set(placed)
            track += 1
        if not todo:
            return placed
        stuck = [u for u in todo if u[1] == "both" and xs(u, 0) and xs(u, 1)]
        if not stuck:
            fail("a channel's vertical order has a cycle that splitting cannot break")
        net = max(stuck, key=lambda u: (len(below[u] & todo), u[0]))[0]
        parts[net] = ["lo", "hi"]


def build(core, rows, ports, length, mirrored=None):
    """mirrored = (first, last) rows of a point-symmetric array: channels facing each other across its
    middle are made equally tall, so its rows lie symmetric in y as well."""
    for row in rows:
        row.place_x(length)

    # pins: row r's low side goes to channel r, its high side to channel r + 1
    count = defaultdict(int)
    for row in rows:
        for item in row.items:
            for net in item.strips + [item.gate]:
                count[net] += 1
    pins = [defaultdict(lambda: ([], [])) for _ in range(len(rows) + 1)]
    stubs = []          # (channel, net, side, x, row, v)
    for r, row in enumerate(rows):
        for item in row.items:
            for k, net in enumerate(item.strips):
                if count[net] == 1 and net not in ports:
                    continue
                c = r if row.side("strip") == "low" else r + 1
                side = 1 if c == r else 0
                stubs.append((c, net, side, item.strip_x(k), row, item.stub_v))
            if item.gate and not item.dummy:
                c = r if row.side("gate") == "low" else r + 1
                side = 1 if c == r else 0
                stubs.append((c, item.gate, side, item.gate_x(), row, item.lift + item.finger_w + 0.3))
    for c, net, side, x, _, _ in stubs:
        pins[c][net][side].append(x)

    # spines for nets in more than one channel, for split nets, and for every port
    channels_of = defaultdict(set)
    for c, channel in enumerate(pins):
        for net in channel:
            channels_of[net].add(c)
    spined = {net for net, cs in channels_of.items() if len(cs) > 1 or net in ports}
    while True:
        tracks = [channel_tracks(channel, spined) for channel in pins]
        split = {net for placed in tracks for (net, part) in placed if part != "both"}
        if split <= spined:
            break
        spined |= split

    # y placement, bottom up: a channel's height is set by its tracks and the wells either side
    counts = [max(placed.values()) + 1 if placed else 0 for placed in tracks]
    if mirrored:
        first, last = mirrored
        for c in range(first + 1, last + 1):
            counts[c] = max(counts[c], counts[first + last + 1 - c])
    track_y, y = [], 0.0
    for c, placed in enumerate(tracks):
        n = counts[c]
        below, above = (rows[c - 1] if c else None), (rows[c] if c < len(rows) else None)
        low_edge = y
        height = EDGE * 2 + TRACK_PITCH * (n - 1) if n else (EDGE * 2 if below and above else 0.0)
        if below and above:
            offset_low = 0.0 if below.flip else BAR
            offset_high = BAR if above.flip else 0.0
            kinds_low = {well(i) for i in below.items}
            kinds_high = {well(i) for i in above.items}
            if kinds_low | kinds_high == {"n", "p"}:
                height = max(height, WELL_GAP - offset_low - offset_high)
        track_y.append({unit: low_edge + EDGE + TRACK_PITCH * t for unit, t in placed.items()})
        y = low_edge + height
        if above:
            above.base = y + (above.reach() if above.flip else 0.0)
            y += above.reach()
            above.trans = pya.Trans(0, above.flip, 0, um(above.base))
    top_y = y

    # devices
    for row in rows:
        for item in row.items:
            item.draw(core, row.trans)
            if not isinstance(item, Tap) and not item.dummy:
                for k, net in enumerate(item.strips):
                    if count[net] == 1 and net not in ports:
                        # an unwired strip on a narrow finger is under M1's least area
                        x, v = item.strip_x(k), item.lift
                        core.box(M1, x - 0.08, v - 0.1, x + 0.08, v + item.finger_w, row.trans)

    # stubs and their vias
    wires = defaultdict(list)       # (channel, net, part) -> x of its stubs
    for c, net, side, x, row, v in stubs:
        placed = tracks[c]
        part = "both" if (net, "both") in placed else ("lo", "hi")[side]
        ty = track_y[c][(net, part)]
        ystub = row.base + (-v if row.flip else v)
        core.box(M1, x - 0.08, ty, x + 0.08, ystub)
        core.via1(x, ty)
        wires[(c, net, part)].append(x)

    # spines, right of the rows
    spine_x = {}
    for k, net in enumerate(sorted(spined, key=lambda n: (n not in ports, n))):
        spine_x[net] = length + 1.2 + k * SPINE_PITCH

    # tracks, vias to the spines
    spine_ys = defaultdict(list)
    for (c, net, part), xs in wires.items():
        ty = track_y[c][(net, part)]
        x1, x2 = min(xs) - 0.15, max(max(xs) + 0.15, min(xs) - 0.15 + M2_MIN_LENGTH)
        if net in spine_x:
            x2 = spine_x[net] + 0.15
            core.via2(spine_x[net], ty)
            spine_ys[net].append(ty)
        core.box(M2, x1, ty - TRACK_W / 2, x2, ty + TRACK_W / 2)
    for net, x in spine_x.items():
        ys = spine_ys[net]
        low, high = min(ys) - 0.15, max(max(ys) + 0.15, min(ys) - 0.15 + M2_MIN_LENGTH)
        core.box(M3, x - SPINE_W / 2, low, x + SPINE_W / 2, high)
        if net in ports:
            core.label(M3, net, x, min(ys))

    wells(core, rows)
    right = max(spine_x.values()) + 1.0
    core.box(TGO, -1.0, -0.5, right, top_y)

    # substrate ring, tied to VSS's spine at its bottom side
    x1, y1, x2, y2 = -2.5, -2.0, right + 1.5, top_y + 1.5
    ring(core, x1, y1, x2, y2)
    xs, yr = spine_x["VSS"], y1 + RING_W / 2
    core.box(M3, xs - SPINE_W / 2, yr - 0.15, xs + SPINE_W / 2, min(spine_ys["VSS"]))
    core.via2(xs, yr)
    core.box(M2, xs - 0.15, yr - TRACK_W / 2, xs + 0.75, yr + TRACK_W / 2)
    core.via1(xs + 0.6, yr)
    return x2 - x1, y2 - y1


def wells(core, rows):
    """NWell over each run of PMOS and well ties, joined across a channel to the run facing it; pSD
    across the gaps between PMOS; nBuLay joined between well ties facing each other closer than NBL.b."""
    runs = []
    for row in rows:
        items = row.items
        k = 0
        while k < len(items):
            if well(items[k]) != "p":
                k += 1
                continue
            j = k
            while j + 1 < len(items) and well(items[j + 1]) == "p":
                j += 1
            height = max(i.lift + i.finger_w for i in items[k:j + 1])
            x1, x2 = items[k].x - 0.62, items[j].x + items[j].width + 0.62
            core.box(NWELL, x1, -0.62, x2, height + 0.62, row.trans)
            runs.append((row, x1, x2, height))
            for a, b in zip(items[k:j], items[k + 1:j + 1]):
                if isinstance(a, Mos) and isinstance(b, Mos):
                    low = max(a.lift, b.lift) - 0.4
                    high = min(a.lift + a.finger_w, b.lift + b.finger_w) + 0.4
                    core.box(PSD, a.x + a.width - 0.3, low, b.x + 0.3, high, row.trans)
            k = j + 1

    def far(row, height):
        return row.base + (0 if row.flip else height)

    def near(row, height):
        return row.base - (height if row.flip else 0)

    for lower, upper in zip(rows, rows[1:]):
        for row_a, a1, a2, ha in runs:
            for row_b, b1, b2, hb in runs:
                if row_a is lower and row_b is upper and min(a2, b2) > max(a1, b1):
                    core.box(NWELL, max(a1, b1), far(lower, ha), min(a2, b2), near(upper, hb))
        for a in lower.items:
            for b in upper.items:
                if isinstance(a, Tap) and isinstance(b, Tap) and a.kind == b.kind == "p" and abs(a.x - b.x) < 1e-3:
                    y1, y2 = far(lower, a.finger_w), near(upper, b.finger_w)
                    if y2 - y1 < 1.5 + 0.48:
                        core.box(NBULAY, a.x - 0.24, y1, a.x + 1.24, y2)


def ring(core, x1, y1, x2, y2):
    for a, b, c, d in ((x1, y1, x2, y1 + RING_W), (x1, y2 - RING_W, x2, y2),
                       (x1, y1, x1 + RING_W, y2), (x2 - RING_W, y1, x2, y2)):
        core.box(ACTIV, a, b, c, d)
        core.box(M1, a + 0.1, b + 0.1, c - 0.1, d - 0.1)
        horizontal = c - a > d - b
        start = 0.3 if horizontal else RING_W + 0.3       # the corners hold the top and bottom sides' contacts
        length = (c - a) if horizontal else (d - b)
        n = int((length - 2 * start) / 0.36)
        for k in range(n):
            if horizontal:
                cx, cy = a + start + 0.08 + k * 0.36, (b + d) / 2
            else:
                cx, cy = (a + c) / 2, b + start + 0.08 + k * 0.36
            core.box(CONT, cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
    core.box(PSD, x1 - 0.03, y1 - 0.03, x2 + 0.03, y1 + RING_W + 0.03)
    core.box(PSD, x1 - 0.03, y2 - RING_W - 0.03, x2 + 0.03, y2 + 0.03)
    core.box(PSD, x1 - 0.03, y1 - 0.03, x1 + RING_W + 0.03, y2 + 0.03)
    core.box(PSD, x2 - RING_W - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)


# LOOSE DEVICES

def loose(device):
    if device["kind"] == "r":
        return Res(device)
    d, ng = device, device["ng"]
    strips = [d["s"] if k % 2 == 0 else d["d"] for k in range(ng + 1)]
    return Mos(d["kind"], d["w"] / ng, d["l"], strips, d["g"], d["name"])


# ARRAYS

class Devices:
    def __init__(self, devices):
        self.left = dict(devices)

    def take(self, name):
        if name not in self.left:
            fail(f"{name} is not in the netlist (or is drawn twice)")
        return self.left.pop(name)


def centred(items):
    """Every item of an array lifted so that its fingers' middle lies on the array's middle line."""
    top = max(i.finger_w for i in items)
    for item in items:
        item.lift = round((top - item.finger_w) / 2 / GRID) * GRID
    return items


def unit_array(devices, pattern, units, kind):
    """Single-finger units in the order of pattern, a letter a device; each device's units, in series
    order, fill its letters from the left. Units right of the middle are drawn mirrored."""
    queues = {letter: [devices.take(n) for n in names] for letter, names in units.items()}
    items = []
    for k, letter in enumerate(pattern):
        d = queues[letter].pop(0)
        strips = [d["d"], d["s"]] if k < len(pattern) / 2 else [d["s"], d["d"]]
        items.append(Mos(kind, d["w"] / d["ng"], d["l"], strips, d["g"], d["name"]))
    if any(queues.values()):
        fail(f"array {pattern}: units left over")
    ends = items[0]
    return centred([dummy(kind, ends.finger_w, ends.l)] + items + [dummy(kind, ends.finger_w, ends.l)])


def finger_array(devices, pattern, names, kind):
    """Fingers of devices with one gate, in the order of pattern (a letter a finger); a run of one
    device's fingers is one PCell, sources outside, drains shared inside."""
    found = {letter: devices.take(name) for letter, name in names.items()}
    for letter, d in found.items():
        if pattern.count(letter) != d["ng"]:
            fail(f"array {pattern}: {d['name']} has {d['ng']} fingers")
    runs = [m.group(0) for m in re.finditer(r"(.)\1*", pattern)]
    items = []
    for run in runs:
        d = found[run[0]]
        if len(run) % 2:
            fail(f"array {pattern}: a run of {len(run)} fingers has no source at both ends")
        strips = [d["s"] if k % 2 == 0 else d["d"] for k in range(len(run) + 1)]
        items.append(Mos(kind, d["w"] / d["ng"], d["l"], strips, d["g"], d["name"]))
    first = items[0]
    return [dummy(kind, first.finger_w, first.l)] + items + [dummy(kind, first.finger_w, first.l)]


# The extractor's NMOS, units of L 4 um, one row between dummies of the end units' size:
#   d 1 S A F 2 T A F F A T 2 F A S 1 d
# 1 M1B, 2 M2B, S MS1, T MS2 (W 4 um); A M1A, F MF (W 1.5 um), MF beside M1A.
EXTRACTOR = "1SAF2TAFFAT2FAS1"
EXTRACTOR_UNITS = {"1": ["xvtx/xm1b_1", "xvtx/xm1b_2"], "2": ["xvtx/xm2b_1", "xvtx/xm2b_2"],
                   "S": ["xvtx/xms1_1", "xvtx/xms1_2"], "T": ["xvtx/xms2_1", "xvtx/xms2_2"],
                   "A": [f"xvtx/xm1a_{k}" for k in range(1, 5)], "F": [f"xvtx/xmf_{k}" for k in range(1, 5)]}

# M1VTH (V) and its sense copy MSEN (S), fingers in pairs, ABBA four times, a dummy finger each end:
#   d VV SS SS VV VV SS SS VV VV SS SS VV VV SS SS VV d
THRESHOLD = "VVSSSSVVVVSSSSVVVVSSSSVVVVSSSSVV"
THRESHOLD_DEVICES = {"V": "xvtx/xm1vth", "S": "xvtx/xmsen"}

# The PMOS mirrors, W 4 um L 2 um units, with the cascode bias diodes in the middle:
#   d R B C C B R d
# R MPR, B MPB, C MPCB (W 1 um L 3 um).
MIRROR = "RBCCBR"
MIRROR_UNITS = {"R": ["xvtx/xmpr_1", "xvtx/xmpr_2"], "B": ["xvtx/xmpb_1", "xvtx/xmpb_2"],
                "C": ["xvtx/xmpcb_1", "xvtx/xmpcb_2"]}

# Loose devices of the first row, in order; any other device follows those of its kind
LOOSE_N = ["xvtx/xmcv", "xvtx/xrsv", "xvtx/xrss"] + [f"xtrim/xin{k}" for k in range(5)]
LOOSE_P = ["xvtx/xmprc", "xvtx/xmpbc", "xtrim/xmac", "xtrim/xmbc", "xtrim/xmdc"] + \
    [f"xtrim/x{name}{k}" for k in range(5) for name in ("ip", "sa", "sda", "sb", "sdb")]


# TRIM ARRAY
#
# Every slot holds a piece of two L 8 um fingers, one of each series segment ([VDD, mid, drain]): MA and
# MB one finger each side, W 1 um; the units W 0.5 um, an A unit three pieces side by side, a B unit one.
# The array is point-symmetric: the piece in row i, slot j has its partner, of the same device and drawn
# turned round, in row N-1-i, slot S-1-j. The lower half holds one of each pair, the kinds spread evenly
# through it. What has no partner (one MB piece, the single A and B units of bit 0) sits in the six
# slots round the centre, with one dummy piece. Rows are turned over in turn, and the channels facing
# each other across the middle are equally tall, so the symmetry holds in y too.
TRIM_ROWS, TRIM_SLOTS = 22, 17        # 22 x 17 = 368 paired pieces and the six round the centre
TRIM_FINGER = 1.0                     # MA's and MB's; the units' 0.5 um fingers are centred on them

def trim_pieces(devices):
    """Pieces of MA, MB and every unit, grouped into blocks (an A unit's three stay together)."""
    def pieces(s0, s1, name):
        a, b = devices.take(s0), devices.take(s1)
        if a["d"] != b["s"] or a["ng"] != b["ng"] or a["w"] != b["w"] or a["g"] != b["g"]:
            fail(f"{s0} and {s1} are not one series pair")
        fw = a["w"] / a["ng"]
        return [Mos("p", fw, a["l"], [a["s"], a["d"], b["d"]], a["g"], name) for _ in range(a["ng"])]

    kinds = {"A": [[p] for p in pieces("xtrim/xmas0", "xtrim/xmas1", "xtrim/xmas")],
             "B": [[p] for p in pieces("xtrim/xmbs0", "xtrim/xmbs1", "xtrim/xmbs")]}
    for side in ("a", "b"):
        for bit in range(5):
            names = sorted({m.group(1) for n in devices.left
                            if (m := re.fullmatch(rf"(xtrim/xmu{side}{bit}_\d+)s[01]", n))},
                           key=lambda n: int(n.rsplit("_", 1)[1]))
            if len(names) != 2 ** bit:
                fail(f"trim bit {bit}: {len(names)} {side.upper()} units, not {2 ** bit}")
            kinds[f"U{side.upper()}{bit}"] = [pieces(n + "s0", n + "s1", n) for n in names]
    return kinds


def turned(piece):
    return Mos(piece.kind, piece.finger_w, piece.l, list(reversed(piece.strips)), piece.gate, piece.name)


def spread(groups):
    """Items of every group spaced evenly through one sequence."""
    keyed = [((i + 0.5) / len(group), g, item) for g, group in enumerate(groups) for i, item in enumerate(group)]
    return [item for _, _, item in sorted(keyed, key=lambda k: k[:2])]


def trim_array(kinds, rows, slots):
    if rows % 2 or slots % 2 == 0:
        fail("the trim array needs an even number of rows and an odd number of slots")
    centre_row, centre = rows // 2 - 1, slots // 2
    reserved = {(centre_row, centre + d) for d in (-1, 0, 1)}

    # one of each pair to the lower half, spread; the odd ones out to the centre
    halves, odd = [], {}
    for kind, blocks in kinds.items():
        halves.append(blocks[:len(blocks) // 2])
        if len(blocks) % 2:
            odd[kind] = blocks[-1]
    sequence = spread(halves)
    grid = [[None] * slots for _ in range(rows)]
    pending = list(sequence)
    for r in range(rows // 2):
        s = 0
        while s < slots:
            if (r, s) in reserved:
                s += 1
                continue
            room = 0
            while s + room < slots and (r, s + room) not in reserved:
                room += 1
            fit = next((b for b in pending if len(b) <= room), None)
            if fit is None:
                fail(f"trim array: row {r} slot {s} left empty")
            pending.remove(fit)
            for k, piece in enumerate(fit):
                grid[r][s + k] = piece
            s += len(fit)
    if pending:
        fail(f"trim array: {len(pending)} blocks did not fit in {rows} rows of {slots}")

    # partners, point-symmetric
    partners = {kind: blocks[len(blocks) // 2:2 * (len(blocks) // 2)] for kind, blocks in kinds.items()}
    kind_of = {id(p): kind for kind, blocks in kinds.items() for b in blocks[:len(blocks) // 2] for p in b}
    placed = set()
    for r in range(rows // 2):
        for s in range(slots):
            piece = grid[r][s]
            if piece is None or id(piece) in placed:
                continue
            block = next(b for b in kinds[kind_of[id(piece)]] if piece in b)
            mate = partners[kind_of[id(piece)]].pop(0)
            for k, p in enumerate(block):
                placed.add(id(p))
                grid[rows - 1 - r][slots - 1 - (s + k)] = turned(mate[k])

    # the centre: the bit 0 A unit below (its last piece turned, which brings its segments' centroids
    # within a third of a finger pitch), then MB, the bit 0 B unit and a dummy above
    if sorted(odd) != ["B", "UA0", "UB0"] or len(odd["UA0"]) != 3:
        fail(f"trim array: unpaired {sorted(odd)}, not one MB piece and the bit 0 units")
    for d, piece in zip((-1, 0, 1), odd["UA0"][:2] + [turned(odd["UA0"][2])]):
        grid[centre_row][centre + d] = piece
    mb = odd["B"][0]
    for d, piece in zip((-1, 0, 1), (turned(mb), turned(odd["UB0"][0]),
                                      dummy("p", mb.finger_w, mb.l, 2))):
        grid[centre_row + 1][centre + d] = piece
    if any(p is None for row in grid for p in row):
        fail("trim array: empty slots")
    return grid


def trim_row(pieces):
    """Pieces between one-finger dummies, every finger centred on MA's and MB's, with well ties."""
    left, right = pieces[0], pieces[-1]
    items = [dummy("p", left.finger_w, left.l)] + pieces + [dummy("p", right.finger_w, right.l)]
    for item in items:
        item.lift = round((TRIM_FINGER - item.finger_w) / 2 / GRID) * GRID
    return with_taps(items, "p")


# CORE

def main():
    if not NETLIST.is_file():
        fail(f"no netlist at {NETLIST}; run make netlist")
    devices = Devices((d["name"], d) for d in flatten(*read_netlist(NETLIST)))

    # first row: the extractor's arrays and the loose NMOS, then the PMOS mirrors and the loose PMOS
    extractor = unit_array(devices, EXTRACTOR, EXTRACTOR_UNITS, "n")
    threshold = finger_array(devices, THRESHOLD, THRESHOLD_DEVICES, "n")
    mirror = unit_array(devices, MIRROR, MIRROR_UNITS, "p")
    kinds = trim_pieces(devices)
    loose_n = [loose(devices.take(n)) for n in LOOSE_N]
    loose_p = [loose(devices.take(n)) for n in LOOSE_P]
    for name in list(devices.left):
        item = loose(devices.take(name))
        (loose_p if item.kind == "p" else loose_n).append(item)
    first = with_taps(extractor, "n") + with_taps(threshold, "n")[1:] + packed(loose_n, "n")[1:]
    first += with_taps(mirror, "p") + packed(loose_p, "p")[1:]
    rows = [Row(first)]

    # trim rows, turned over every other row so that two rows face each other across each channel
    grid = trim_array(kinds, TRIM_ROWS, TRIM_SLOTS)
    for r, pieces in enumerate(grid):
        rows.append(Row(trim_row(pieces), flip=(r % 2 == 0)))

    length = max(row.natural() for row in rows)
    core = Core()
    used = {net for row in rows for item in row.items for net in item.strips + [item.gate] if net}
    width, height = build(core, rows, [p for p in PORTS if p in used], length, mirrored=(1, len(rows) - 1))
    OUT.parent.mkdir(parents=True, exist_ok=True)
    core.layout.write(str(OUT))
    print(f"core.py: wrote {OUT}, {len(rows)} rows of {length:.1f} um, {width:.1f} x {height:.1f} um")


main()
