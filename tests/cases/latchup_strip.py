# Case layouts for tools/latchup.py. With ties=left or both: a 0.3 x 30 um N+Activ strip in
# the substrate with a contacted pSD tie at its left end, and with "both" a second one at its
# right end. With ties=diagonal: a 0.5 um N+Activ square 20.5 um from a tie's corner along
# the diagonal, but only 14.5 um from it along each axis.
#
#   klayout -b -rd out=strip.gds -rd ties=left|both|diagonal -r tests/cases/latchup_strip.py

import pya

layout = pya.Layout()
layout.dbu = 0.001
cell = layout.create_cell("strip")
activ, psd, cont = layout.layer(1, 0), layout.layer(14, 0), layout.layer(6, 0)


def um(*values):
    return [round(v * 1000) for v in values]


def tie(x):
    cell.shapes(activ).insert(pya.Box(*um(x, -0.35, x + 1.0, 0.65)))
    cell.shapes(psd).insert(pya.Box(*um(x - 0.03, -0.38, x + 1.03, 0.68)))
    cell.shapes(cont).insert(pya.Box(*um(x + 0.42, 0.07, x + 0.58, 0.23)))


if ties == "diagonal":
    tie(-2.0)  # its corner at (-1.0, 0.65)
    cell.shapes(activ).insert(pya.Box(*um(13.5, 15.15, 14.0, 15.65)))
else:
    cell.shapes(activ).insert(pya.Box(*um(0.0, 0.0, 30.0, 0.3)))
    tie(-2.0)
    if ties == "both":
        tie(31.0)
layout.write(out)
