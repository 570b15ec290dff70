#!/usr/bin/env python3
import math
import sys

import klayout.db as kdb

from layers import ACTIV, NWELL, PSD, main, region

REACH_UM = 20.0


def disc(radius_dbu, points=64):
    # inscribed polygon: a point it covers is truly within the radius
    return kdb.Polygon([kdb.Point(round(radius_dbu * math.cos(2 * math.pi * k / points)),
                                  round(radius_dbu * math.sin(2 * math.pi * k / points))) for k in range(points)])


def far_n_plus(layout, cell):
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)

    # N+ outside a well, substrate ties
    n_plus = (activ - psd) - nwell
    ties = (activ & psd) - nwell

    # every part of the N+ farther than the reach from any tie
    reach = ties.minkowski_sum(disc(REACH_UM / layout.dbu)).merged() if not ties.is_empty() else kdb.Region()
    return n_plus - reach


def check(layout, cell):
    return {"lu_b_far_areas": far_n_plus(layout, cell).count()}


if __name__ == "__main__":
    sys.exit(main("lu_b", check, sys.argv[1:]))
