import sys
from pathlib import Path

import klayout.db as kdb

# SG13G2 GDS layers (layer, datatype)
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
         "TopMetal2": (134, 0)}


class LayoutError(Exception):
    pass


def load(gds, top=None):
    path = Path(gds)
    if not path.is_file():
        raise LayoutError(f"no layout at {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"can't read {path}: {error}") from None
    if top is None:
        tops = [cell for cell in layout.top_cells()]
        if len(tops) != 1:
            raise LayoutError(f"{path} has {len(tops)} top cells; name one")
        cell = tops[0]
    else:
        cell = layout.cell(top)
        if cell is None:
            raise LayoutError(f"{path} has no cell {top}")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def report(name, counts):
    for rule, count in counts.items():
        print(f"{rule} = {count}")
    total = sum(counts.values())
    print(f"{name}_violations = {total}")
    return 0 if total == 0 else 1


def main(name, check, argv):
    if len(argv) not in (1, 2):
        print(f"usage: {name}.py LAYOUT.gds [TOPCELL]", file=sys.stderr)
        return 2
    try:
        counts = check(*load(*argv))
    except LayoutError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 2
    return report(name, counts)
