# Latch-up tie distance of drawn cells (the kit's rule LU.b, taken point by point)
#
#   klayout -b -rd gds="a.gds b.gds" -r tools/latchup.py
#
# The kit's rule LU.b allows no portion of N+Activ in the p-substrate farther than 20 um
# from a pSD tie. The kit's deck judges whole polygons (a strip that touches the sized tie
# passes along all its length), so this script judges every portion: it sizes each tie by
# an octagon whose edges lie 18.47 um out (KLayout's size mode 1; its vertices lie at
# 18.47 um / cos 22.5 deg = 19.99 um) and reports each part of N+Activ left uncovered. It
# may flag a portion up to 8% closer than 20 um, and never passes one farther. Exit 1 on
# any uncovered part, on an unreadable file or on a cell without N+Activ.

import sys
import pya

LIMIT_UM = 20.0
REACH_UM = 18.47  # octagon edge distance whose vertices lie within 20 um
OCTAGON = 1  # KLayout's size mode that cuts each corner at 45 degrees (mode 2 keeps right angles square)

ACTIV, PSD, NWELL, CONT = (1, 0), (14, 0), (31, 0), (6, 0)


def region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return pya.Region()
    return pya.Region(cell.begin_shapes_rec(index))


def judge(path):
    layout = pya.Layout()
    layout.read(path)
    cell = layout.top_cell()
    dbu = layout.dbu
    activ, psd = region(layout, cell, ACTIV), region(layout, cell, PSD)
    nwell, cont = region(layout, cell, NWELL), region(layout, cell, CONT)
    n_active = (activ - psd - nwell).merged()
    ties = ((activ & psd) - nwell).merged().interacting(cont)
    if n_active.is_empty():
        print(f"{cell.name}: no N+Activ outside NWell")
        return False
    covered = ties.sized(round(REACH_UM / dbu), OCTAGON)
    loose = (n_active - covered).merged()
    markers = sorted((round(p.bbox().center().x * dbu, 2), round(p.bbox().center().y * dbu, 2))
                     for p in loose.each())
    print(f"{cell.name}: {len(markers)} parts of N+Activ outside NWell farther than {LIMIT_UM:g} um "
          f"from a substrate tie ({ties.count()} ties)")
    for x, y in markers:
        print(f"  LU.b at ({x}, {y})")
    return not markers


def main():
    paths = globals().get("gds", "").split()
    if not paths:
        print("no gds given (-rd gds=\"FILE ...\")")
        sys.exit(1)
    passed = True
    for path in paths:
        try:
            passed = judge(path) and passed
        except RuntimeError as error:
            print(f"{path}: {error}")
            passed = False
    sys.exit(0 if passed else 1)


main()
