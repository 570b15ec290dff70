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
ACTIV, GATPOLY, CONT, PSD, NWELL, TGO = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (44, 0)
M1, V1, M2, V2, M3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
PIN = {M1: (8, 2), M2: (10, 2), M3: (30, 2)}
TEXT = {M1: (8, 25), M2: (10, 25), M3: (30, 25)}

# GEOMETRY, um
DEVICE_GAP = 1.0        # active to active in a row; keeps pSD and strip stubs apart
TRACK_W = 0.30          # M2 track: via1 0.19 with 0.05 end cover
TRACK_PITCH = 0.62
SPINE_W = 0.30
SPINE_PITCH = 0.80
SECTION_GAP = 0.80      # between the gate tracks and the source/drain tracks of one channel
ROW_MARGIN = 0.70       # active edge to the nearest track centre
TAP_EVERY = 36.0        # longest run of devices between two ties: its middle lies 18 um from one (LU.b 20 um)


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

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*layer)).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)),
                                                                  um(max(x1, x2)), um(max(y1, y2))))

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

    def place(self, cell, x, y):
        self.top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(pya.Point(um(x), um(y)))))

    def via1(self, x, y):
        self.box(V1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(M1, x - 0.145, y - 0.105, x + 0.145, y + 0.105)

    def via2(self, x, y):
        self.box(V2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(M2, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.box(M3, x - 0.15, y - 0.15, x + 0.15, y + 0.15)


class Mos:
    """One PCell: ng fingers of w/ng by l; strips[k] is the net on source/drain strip k (ng + 1 of them)."""

    def __init__(self, kind, finger_w, l, strips, gate, name):
        self.kind, self.finger_w, self.l, self.strips, self.gate, self.name = kind, finger_w, l, strips, gate, name
        self.ng = len(strips) - 1
        self.pitch = l + 0.38
        self.width = self.ng * self.pitch + 0.30

    def strip_x(self, k):
        return self.x + 0.15 + k * self.pitch

    def draw(self, core, x, y):
        self.x, self.y = x, y
        cell = core.pcell("nmosHV" if self.kind == "n" else "pmosHV", w=f"{self.finger_w * self.ng:.3f}u",
                          l=f"{self.l:.3f}u", ng=str(self.ng))
        core.place(cell, x, y)

        # gate bar above the fingers, one contact a finger
        top = y + self.finger_w
        core.box(GATPOLY, x + 0.34, top + 0.18, x + 0.34 + (self.ng - 1) * self.pitch + self.l, top + 0.48)
        for k in range(self.ng):
            cx = x + 0.34 + k * self.pitch + self.l / 2
            core.box(CONT, cx - 0.08, top + 0.25, cx + 0.08, top + 0.41)
        core.box(M1, x + 0.34 + self.l / 2 - 0.13, top + 0.21,
                 x + 0.34 + (self.ng - 1) * self.pitch + self.l / 2 + 0.13, top + 0.45)

    def gate_x(self):
        return self.x + 0.34 + (self.ng // 2) * self.pitch + self.l / 2


class Res:
    """An rppd or rhigh lying along the row (the PCell turned a quarter), a terminal at each end."""

    def __init__(self, device):
        if device["bends"]:
            fail(f"{device['name']}: a bent resistor is not drawn")
        self.model, self.w, self.l, self.name = device["model"], device["w"], device["l"], device["name"]
        self.strips, self.gate = [device["a"], device["b"]], None
        self.kind, self.width, self.finger_w, self.ng = "r", self.l + 1.22, 0.9, 1
        self.stub_top = 0.45

    def strip_x(self, k):
        return self.x + (0.33 if k == 0 else self.l + 0.89)

    def draw(self, core, x, y):
        self.x, self.y = x, y
        cell = core.pcell(self.model, w=f"{self.w:.3f}u", l=f"{self.l:.3f}u", b="0")
        core.top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(3, False, um(x + 0.61), um(y + 0.7))))


class Tap:
    """Substrate tie (ptap1) in an NMOS row, well tie (ntap1) in a PMOS row."""

    def __init__(self, kind, height, net):
        self.kind, self.height, self.strips, self.gate, self.name = kind, height, [net], None, f"tap_{net}"
        self.width = 1.0
        self.finger_w = max(height, 1.0)     # an ntap1 under 1 um breaks NBL.a
        self.stub_top = self.finger_w / 2    # the PCell's Metal1 starts higher on a taller tie

    def strip_x(self, k):
        return self.x + 0.5

    def draw(self, core, x, y):
        self.x, self.y = x, y
        cell = core.pcell("ptap1" if self.kind == "n" else "ntap1", w="1u", l=f"{self.finger_w:.3f}u")
        core.place(cell, x, y)


class Row:
    def __init__(self, kind, items):
        self.kind, self.items = kind, items
        self.height = max(item.finger_w for item in items)


def add_taps(kind, items, net):
    """A tie at each end of the row, and between items wherever the run would pass TAP_EVERY um."""
    height = max(i.finger_w for i in items)
    out, run = [Tap(kind, min(height, 2.0), net)], 0.0
    for item in items:
        if run and run + item.width > TAP_EVERY:
            out.append(Tap(kind, min(height, 2.0), net))
            run = 0.0
        out.append(item)
        run += item.width + DEVICE_GAP
    out.append(Tap(kind, min(height, 2.0), net))
    return out


def build(core, rows, ports):
    # x placement, each row centred on the widest
    for row in rows:
        row.length = sum(item.width for item in row.items) + DEVICE_GAP * (len(row.items) - 1)
    widest = max(row.length for row in rows)
    for row in rows:
        x = round((widest - row.length) / 2, 2)
        row.x1 = x
        for item in row.items:
            item.x0 = x
            x += item.width + DEVICE_GAP
        row.x2 = x - DEVICE_GAP

    # channel c lies below row c; row r's strips go down to channel r, its gates up to channel r + 1
    channels = [{"gate": [], "strip": []} for _ in range(len(rows) + 1)]
    for r, row in enumerate(rows):
        for item in row.items:
            for net in item.strips:
                if sum(net in i.strips or net == i.gate for rw in rows for i in rw.items) == 1 \
                        and item.strips.count(net) == 1 and net not in ports:
                    continue
                if net not in channels[r]["strip"]:
                    channels[r]["strip"].append(net)
            if item.gate and item.gate not in channels[r + 1]["gate"]:
                channels[r + 1]["gate"].append(item.gate)

    # y placement, bottom up
    y = 0.0
    track_y = []
    for c, channel in enumerate(channels):
        ys = {}
        for net in channel["gate"]:
            y += TRACK_PITCH
            ys[("gate", net)] = y
        if channel["gate"] and channel["strip"]:
            y += SECTION_GAP
        for net in channel["strip"]:
            y += TRACK_PITCH
            ys[("strip", net)] = y
        track_y.append(ys)
        if c < len(rows):
            y += ROW_MARGIN
            rows[c].y = y
            y += rows[c].height + 0.48 + ROW_MARGIN - 0.3
    top_y = y + TRACK_PITCH

    # devices
    for row in rows:
        for item in row.items:
            item.draw(core, item.x0, row.y)

    # stubs: strips down, gates up; a net on one strip only needs no wire
    count = defaultdict(int)
    for row in rows:
        for item in row.items:
            for net in item.strips + [item.gate]:
                count[net] += 1
    wires = defaultdict(list)      # (channel, section, net) -> x of connections
    for r, row in enumerate(rows):
        for item in row.items:
            for k, net in enumerate(item.strips):
                if count[net] == 1 and net not in ports:
                    x = item.strip_x(k)        # an unwired strip on a narrow finger is under M1's least area
                    core.box(M1, x - 0.08, row.y - 0.1, x + 0.08, row.y + item.finger_w)
                    continue
                x, ty = item.strip_x(k), track_y[r][("strip", net)]
                core.box(M1, x - 0.08, ty, x + 0.08, row.y + getattr(item, "stub_top", 0.1))
                core.via1(x, ty)
                wires[(r, "strip", net)].append(x)
            if item.gate:
                x, ty = item.gate_x(), track_y[r + 1][("gate", item.gate)]
                core.box(M1, x - 0.08, row.y + item.finger_w + 0.3, x + 0.08, ty)
                core.via1(x, ty)
                wires[(r + 1, "gate", item.gate)].append(x)

    # spines for nets in more than one channel, and for every port
    width = widest
    channels_of = defaultdict(list)
    for (c, section, net) in wires:
        channels_of[net].append((c, section))
    spine_x, k = {}, 0
    for net in sorted(channels_of, key=lambda n: (n not in ports, n)):
        if len(channels_of[net]) > 1 or net in ports:
            spine_x[net] = width + 1.5 + k * SPINE_PITCH
            k += 1

    # tracks, vias to the spines
    for (c, section, net), xs in wires.items():
        ty = track_y[c][(section, net)]
        x1, x2 = min(xs) - 0.15, max(max(xs) + 0.15, min(xs) + 0.45)
        if net in spine_x:
            x2 = spine_x[net] + 0.15
            core.via2(spine_x[net], ty)
        core.box(M2, x1, ty - TRACK_W / 2, x2, ty + TRACK_W / 2)
    for net, x in spine_x.items():
        ys = [track_y[c][(s, net)] for c, s in channels_of[net]]
        core.box(M3, x - SPINE_W / 2, min(ys) - 0.15, x + SPINE_W / 2, max(max(ys) + 0.15, min(ys) + 0.45))
        if net in ports:
            core.label(M3, net, x, min(ys))

    # wells, thick oxide
    for row in rows:
        if row.kind == "p":
            core.box(NWELL, row.x1 - 0.62, row.y - 0.62, row.x2 + 0.62, row.y + row.height + 0.62)
    right = max(spine_x.values()) + 1.0
    core.box(TGO, -1.0, -0.5, right, top_y)

    # substrate ring, tied to VSS's spine at its bottom side
    x1, y1, x2, y2 = -2.5, -2.0, right + 1.5, top_y + 1.5
    ring(core, x1, y1, x2, y2)
    xs, yr = spine_x["VSS"], y1 + RING_W / 2
    low = min(track_y[c][(s, "VSS")] for c, s in channels_of["VSS"])
    core.box(M3, xs - SPINE_W / 2, yr - 0.15, xs + SPINE_W / 2, low)
    core.via2(xs, yr)
    core.box(M2, xs - 0.15, yr - 0.15, xs + 0.75, yr + 0.15)
    core.via1(xs + 0.6, yr)
    return x2 - x1, y2 - y1


RING_W = 0.8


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


def dummy(kind, finger_w, l, ng=1):
    rail = "VDD" if kind == "p" else "VSS"
    return Mos(kind, finger_w, l, [rail] * (ng + 1), rail, "dummy")


# CORE

def stacks(devices, ports):
    """Series chains: segments with one gate and one size, joined at nets nothing else touches."""
    touches = defaultdict(list)
    for d in devices:
        for end in ("d", "s"):
            touches[d[end]].append(d["name"])
        touches[d["g"]].append(d["name"] + ":g")
    by_name = {d["name"]: d for d in devices}

    def joined(net):
        names = touches[net]
        if net in ports or len(names) != 2 or any(n.endswith(":g") for n in names):
            return None
        a, b = (by_name[n] for n in names)
        same = all(a[key] == b[key] for key in ("kind", "g", "w", "l", "ng", "b"))
        return (a, b) if same and a is not b else None

    chains, done = [], set()
    for d in devices:
        if d["name"] in done:
            continue
        chain, ends = [d], [d["s"], d["d"]]
        while True:
            grown = False
            for side in (0, 1):
                pair = joined(ends[side])
                if pair:
                    nxt = pair[1] if pair[0] in chain else pair[0]
                    if nxt in chain:
                        continue
                    far = nxt["d"] if nxt["s"] == ends[side] else nxt["s"]
                    if side == 0:
                        chain.insert(0, nxt)
                        ends = [far] + [ends[0]] + ends[1:]
                    else:
                        chain.append(nxt)
                        ends = ends + [far]
                    grown = True
            if not grown:
                break
        done.update(c["name"] for c in chain)
        chains.append((chain, ends))
    return chains


def mos_of(chain, ends):
    first = chain[0]
    ng = first["ng"]
    if len(chain) == 1:
        strips = [ends[0] if k % 2 == 0 else ends[1] for k in range(ng + 1)]
    elif ng == 1:
        strips = ends                                   # n0 m1 ... nk: one finger a segment
    elif len(chain) == 2:
        a, m, b = ends
        strips = [[a, m, b, m][k % 4] for k in range(2 * ng + 1)]
    else:
        fail(f"{first['name']}: a chain of {len(chain)} segments of {ng} fingers is not drawn")
    return Mos(first["kind"], first["w"] / ng, first["l"], strips, first["g"], "+".join(c["name"] for c in chain))


def pieces(item, fingers):
    """An item as consecutive pieces of so many fingers (their strips keep their nets)."""
    if item.ng % fingers:
        fail(f"{item.name}: {item.ng} fingers do not split into pieces of {fingers}")
    return [Mos(item.kind, item.finger_w, item.l, item.strips[j:j + fingers + 1], item.gate, f"{item.name}#{j}")
            for j in range(0, item.ng, fingers)]


def spread(groups):
    """Items of every group spaced evenly through one sequence."""
    keyed = [((i + 0.5) / len(group), g, item) for g, group in enumerate(groups) for i, item in enumerate(group)]
    return [item for _, _, item in sorted(keyed, key=lambda k: k[:2])]


def mirrored(first, rest):
    """first + rest arranged so that the sequence reads the same kinds backwards (common centroid)."""
    pools = defaultdict(list)
    for kind, block in rest:
        pools[kind].append(block)
    back = [(kind, pools[kind].pop(0)) for kind, _ in reversed(first)]
    left = [(kind, block) for kind in pools for block in pools[kind]]
    return back, left


def trim_rows(items, per_row):
    """MA, MB and the A and B units of the trim as two-finger pieces in one common-centroid array."""
    def named(pattern):
        return [i for i in items if re.fullmatch(pattern, i.name.split("+")[0])]

    side_a, side_b = named(r"xtrim/xmas0"), named(r"xtrim/xmbs0")
    if len(side_a) != 1 or len(side_b) != 1:
        fail("the trim's sides MA and MB were not found as two-segment stacks")
    blocks = {"A": [("A", [p]) for p in pieces(side_a[0], 2)], "B": [("B", [p]) for p in pieces(side_b[0], 2)]}
    for k in range(5):
        for unit_kind in ("A", "B"):
            units = named(rf"xtrim/xmu{unit_kind.lower()}{k}_\d+s0")
            blocks[f"U{unit_kind}{k}"] = [(f"U{unit_kind}{k}", pieces(u, 2)) for u in units]

    # half of every kind on the left, the odd one out in the middle, the other half mirrored
    first, rest, middle = [], [], []
    groups = []
    for kind, group in blocks.items():
        half = len(group) // 2
        groups.append(group[:half])
        rest += group[half:2 * half]
        middle += group[2 * half:]
    first = spread(groups)
    back, left = mirrored(first, rest)
    if left:
        fail(f"trim array: {len(left)} blocks left over after mirroring")

    # rows of whole blocks, the right half the left half turned round
    rows, row = [], []
    for kind, block in first:
        if row and sum(len(b) for _, b in row) + len(block) > per_row:
            rows.append(row)
            row = []
        row.append((kind, block))
    if row:
        rows.append(row)
    turned, k = [], 0
    for r in reversed(rows):
        turned.append(back[k:k + len(r)])
        k += len(r)
    left_rows = [[p for _, b in r for p in b] for r in rows]
    right_rows = [[turn(p) for _, b in r for p in reversed(b)] for r in turned]
    return left_rows + [[p for _, b in middle for p in b]] + right_rows


def turn(item):
    """The same piece drawn mirrored: its strips in the other order."""
    item.strips = list(reversed(item.strips))
    return item


def array_row(pieces_, dummy_like):
    ends = [dummy(p.kind, p.finger_w, p.l, p.ng) for p in (dummy_like, dummy_like)]
    return add_taps("p", [ends[0]] + pieces_ + [ends[1]], "VDD")


def fold(items, width):
    """Items in order, as rows no wider than width."""
    rows, row, used = [], [], 0.0
    for item in items:
        if row and used + item.width > width:
            rows.append(row)
            row, used = [], 0.0
        row.append(item)
        used += item.width + DEVICE_GAP
    return rows + ([row] if row else [])


ARRAY = re.compile(r"xtrim/xm(as|bs|ua|ub)\d")

# Rows below the trim array, bottom up: (kind, device names, dummies at the ends). The extractor's
# ratio devices and its current mirrors sit side by side in one orientation between dummies;
# whatever no row names is folded into rows of its kind after these.
PLAN = [
    ("n", ["xvtx/xms2", "xvtx/xm1b", "xvtx/xm2b", "xvtx/xm1a1", "xvtx/xms1"], True),
    ("n", ["xvtx/xrsv", "xvtx/xm1vth", "xvtx/xmcv", "xvtx/xmca", "xvtx/xmsen", "xvtx/xrss"], False),
    ("p", ["xvtx/xmpcb", "xvtx/xmpr", "xvtx/xmpb"], True),
    ("p", ["xvtx/xmprc", "xvtx/xmpbc", "xtrim/xmac", "xtrim/xmbc", "xtrim/xmdc"], False),
]


def take(items, name):
    """The item whose first device is name, removed from items (None when absent)."""
    for i, item in enumerate(items):
        if item.name.split("+")[0] == name:
            return items.pop(i)
    return None
ARRAY_PIECES_PER_ROW = 14


def main():
    if not NETLIST.is_file():
        fail(f"no netlist at {NETLIST}; run make netlist")
    devices = {d["name"]: d for d in flatten(*read_netlist(NETLIST))}
    names = list(devices)
    mos = [devices[n] for n in names if devices[n]["kind"] in "np"]
    items = [mos_of(*chain) for chain in stacks(mos, PORTS)]
    items += [Res(devices[n]) for n in names if devices[n]["kind"] == "r"]

    array = [i for i in items if ARRAY.match(i.name)]
    others = [i for i in items if not ARRAY.match(i.name)]
    rows = []
    for kind, patterns, ends in PLAN:
        row = [take(others, p) for p in patterns]
        row = [i for i in row if i is not None]
        if not row:
            continue
        if ends:
            row = [dummy(kind, row[0].finger_w, row[0].l)] + row + [dummy(kind, row[-1].finger_w, row[-1].l)]
        rows.append(Row(kind, add_taps(kind, row, "VSS" if kind == "n" else "VDD")))
    for kind, rail in (("n", "VSS"), ("p", "VDD")):
        for row in fold([i for i in others if i.kind == kind or (kind == "n" and i.kind == "r")], 200):
            rows.append(Row(kind, add_taps(kind, row, rail)))
    if array:
        for row in trim_rows(array, ARRAY_PIECES_PER_ROW):
            rows.append(Row("p", array_row(row, row[0])))

    core = Core()
    used = {net for row in rows for item in row.items for net in item.strips + [item.gate] if net}
    build(core, rows, [p for p in PORTS if p in used])
    OUT.parent.mkdir(parents=True, exist_ok=True)
    core.layout.write(str(OUT))
    print(f"core.py: wrote {OUT}, {len(rows)} rows")


main()
