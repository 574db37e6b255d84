# Writes the tie_reach test layouts into the folder given, one GDS each,
# top cell "case". A tie is a 1 um wide strip of Activ under pSD at x < 0;
# an N+Activ bar of 2 um by 4 um stands to its right with its far edge at
# the distance in the name.

import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)


def draw(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(path)


def tie():
    return [(ACTIV, (-1.0, -5.0, 0.0, 5.0)), (PSD, (-1.1, -5.1, 0.1, 5.1))]


def bar(far):
    return [(ACTIV, (far - 2.0, -2.0, far, 2.0))]


folder = sys.argv[1]
draw(folder + "/inside.gds", tie() + bar(19.995))
draw(folder + "/past.gds", tie() + bar(20.005))
draw(folder + "/no_tie.gds", bar(3.0))
# the same bar in an n-well is an n-well tie, which LU.b does not cover
draw(folder + "/in_nwell.gds", tie() + bar(30.0) + [(NWELL, (26.0, -4.0, 32.0, 4.0))])
# two bars past the reach, one on each side of the tie
draw(folder + "/two_past.gds", tie() + bar(25.0) + [(ACTIV, (-26.0, -2.0, -24.0, 2.0))])
draw(folder + "/no_n_activ.gds", tie())
