#!/usr/bin/env python3
import re
import sys
from pathlib import Path

# Valid range of the kit's HV MOS model cards, um: L, and W of one finger (w / ng)
RANGE = {"sg13_hv_nmos": {"l": (0.45, 10.0), "finger": (0.30, 10.0)},
         "sg13_hv_pmos": {"l": (0.40, 10.0), "finger": (0.30, 10.0)}}
SCALE = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}   # to um
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|m|u|n|p)?", re.I)


class NetlistError(Exception):
    pass


def um(text, where):
    match = NUMBER.fullmatch(text.strip("'{}"))
    if not match:
        raise NetlistError(f"{where}: can't read the size {text!r}")
    value, suffix = float(match[1]), (match[2] or "").lower()
    if suffix == "meg":
        raise NetlistError(f"{where}: size {text!r} is not a length")
    return value * SCALE[suffix]


def statements(path):
    lines = []
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append((number, line.strip()))
    return lines


def devices(path):
    found = []
    for number, line in statements(path):
        words = line.split()
        if words[0][0].lower() not in "xm":
            continue
        model = next((word.lower() for word in words[1:] if word.lower() in RANGE), None)
        if model is None:
            continue
        where = f"{path}:{number} {words[0]}"
        values = dict(word.lower().split("=", 1) for word in words if "=" in word)
        if "w" not in values or "l" not in values:
            raise NetlistError(f"{where}: a MOS without w or l")
        ng = values.get("ng", "1")
        if not ng.isdigit() or int(ng) < 1:
            raise NetlistError(f"{where}: can't read ng={ng!r}")
        found.append((where, model, um(values["w"], where) / int(ng), um(values["l"], where)))
    return found


def outside(path):
    bad = []
    for where, model, finger, length in devices(path):
        (lmin, lmax), (wmin, wmax) = RANGE[model]["l"], RANGE[model]["finger"]
        if not lmin <= length <= lmax + 1e-9:
            bad.append(f"{where} {model} l={length:g}u outside {lmin:g}..{lmax:g}u")
        if not wmin - 1e-9 <= finger <= wmax + 1e-9:
            bad.append(f"{where} {model} w/ng={finger:g}u outside {wmin:g}..{wmax:g}u")
    return bad


def main(paths):
    if not paths:
        print("usage: device_range.py NETLIST...", file=sys.stderr)
        return 2
    total, count = 0, 0
    for path in paths:
        try:
            if not Path(path).is_file():
                raise NetlistError(f"no netlist at {path}")
            count += len(devices(path))
            bad = outside(path)
        except NetlistError as error:
            print(f"device_range: {error}", file=sys.stderr)
            return 2
        for line in bad:
            print(line)
        total += len(bad)
    print(f"mos_devices = {count}")
    print(f"outside_range = {total}")
    return 0 if total == 0 and count > 0 else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
