#!/usr/bin/env python3
import sys

import klayout.db as kdb

from layers import METAL, main, region

# (layers, wider than um, run above um, space um)
RULES = [
    (["Metal1"], 0.30, 1.0, 0.22),
    (["Metal1"], 10.0, 10.0, 0.60),
    (["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    (["Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.60),
    (["TopMetal2"], 5.0, 50.0, 5.0),
]


def too_close(metal, dbu, wider, run, space):
    # Work in half database units, so that "wider than" and "above" are strict on the 1 nm grid.
    half = dbu / 2
    scaled = metal.transformed(kdb.ICplxTrans(2.0))
    opening = round(wider / half / 2) + 1
    wide = scaled.sized(-opening).sized(opening)
    if wide.is_empty():
        return kdb.Region()

    # Unshielded: with shielding on, a wide line's own outline hides a neighbour that is wide too.
    pairs = scaled.separation_check(wide, round(space / half), False, kdb.Metrics.Projection, None,
                                    round(run / half) + 1, None, False)
    return pairs.polygons(1).merged()


def check(layout, cell):
    counts = {}
    for names, wider, run, space in RULES:
        for name in names:
            metal = region(layout, cell, METAL[name])
            key = f"{name}_space_{space:g}um_beside_{wider:g}um"
            counts[key] = too_close(metal, layout.dbu, wider, run, space).count()
    return counts


if __name__ == "__main__":
    sys.exit(main("metal_space", check, sys.argv[1:]))
