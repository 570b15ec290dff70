#!/usr/bin/env python3
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([munpf]?)", re.I)


class NetlistError(Exception):
    pass


def value(text, where):
    match = NUMBER.fullmatch(text)
    if not match:
        raise NetlistError(f"{where}: can't read {text!r}")
    return float(match[1]) * SCALE[match[2].lower()]


def parse_mos(line, number):
    words = line.split()
    if len(words) < 6 or words[5] not in MOS:
        return None
    where = f"line {number} {words[0]}"
    params = OrderedDict()
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"{where}: unexpected word {word!r}")
        key, text = word.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{where}: no {key}")
    d, g, s, b = words[1:5]
    return dict(name=words[0], d=d, g=g, s=s, b=b, model=words[5], params=params, where=where)


def merge(text):
    """Parallel fingers (same model, gate, body, length and finger width, the same two other nets)
    as one device with their widths, areas and perimeters summed and ng the count."""
    out, groups, order = [], OrderedDict(), []
    for number, line in enumerate(text.splitlines(), 1):
        device = parse_mos(line, number) if line.startswith("X") else None
        if device is None:
            out.append(line)
            continue
        finger = value(device["params"]["w"], device["where"]) / int(device["params"].get("ng", "1"))
        key = (device["model"], device["g"], device["b"], frozenset((device["d"], device["s"])),
               device["params"]["l"], round(finger * 1e9), device["params"].get("pre_layout"))
        if key not in groups:
            groups[key] = []
            out.append(key)
        groups[key].append(device)

    merged = []
    for item in out:
        if not isinstance(item, tuple):
            merged.append(item)
            continue
        fingers = groups[item]
        first = fingers[0]
        sums = {key: 0.0 for key in SUMMED}
        ng = 0
        for f in fingers:
            flipped = f["d"] != first["d"]
            for key in SUMMED:
                source = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(key, key) if flipped else key
                if source in f["params"]:
                    sums[key] += value(f["params"][source], f["where"])
            ng += int(f["params"].get("ng", "1"))
        params = OrderedDict(first["params"])
        for key in SUMMED:
            if key in params:
                params[key] = f"{sums[key]:.6g}"
        params["ng"] = str(ng)
        merged.append(" ".join([first["name"], first["d"], first["g"], first["s"], first["b"], first["model"]]
                               + [f"{k}={v}" for k, v in params.items()]))
    return "\n".join(merged) + "\n"


def main(argv):
    if len(argv) != 2:
        print("usage: merge_fingers.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    source = Path(argv[0])
    if not source.is_file():
        print(f"merge_fingers: no netlist at {source}", file=sys.stderr)
        return 2
    text = source.read_text()
    if not re.search(r"^\.subckt ", text, re.M):
        print(f"merge_fingers: {source} holds no subcircuit", file=sys.stderr)
        return 2
    try:
        result = merge(text)
    except NetlistError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 2
    Path(argv[1]).write_text(result)
    before = sum(1 for ln in text.splitlines() if ln.startswith("X") and parse_mos(ln, 0))
    after = sum(1 for ln in result.splitlines() if ln.startswith("X") and parse_mos(ln, 0))
    print(f"merge_fingers: {before} MOS fingers as {after} devices in {argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
