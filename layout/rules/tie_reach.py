# Kit rule LU.b on every part of the N+Activ: no part of the N+Activ in
# PWell may lie farther from a pSD-PWell tie than the kit's LU_b value.
# The kit's deck flags an N+Activ shape only when no part of it comes that
# near a tie, so this check measures each part.
#
#   $PYTHON_EXE layout/rules/tie_reach.py GDS TOPCELL
#
# Exit 0 when every part is near enough, 1 with a line for each part that
# is not, and 2 when the GDS, its top cell or the kit's rule value cannot be
# read.

import json
import os
import sys

import klayout.db as db

# layers of the kit's deck (layers_def.drc)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
DIGISUB = (16, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)


def fail(message):
    print("tie_reach: " + message)
    sys.exit(2)


def rule_um():
    path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout",
                        "tech", "drc", "rule_decks", "sg13g2_tech_default.json")
    try:
        with open(path) as handle:
            value = json.load(handle)["drc_rules"]["LU_b"]
    except (OSError, ValueError, KeyError) as error:
        fail("cannot read LU_b from %s: %s" % (path, error))
    if not isinstance(value, (int, float)) or value <= 0:
        fail("LU_b in %s is not a positive distance: %r" % (path, value))
    return float(value)


def main(argv):
    if len(argv) != 3:
        fail("usage: tie_reach.py GDS TOPCELL")
    gds, name = argv[1], argv[2]
    limit = rule_um()
    if not os.path.isfile(gds):
        fail("no GDS at " + gds)
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        fail("cannot read %s: %s" % (gds, error))
    if not layout.has_cell(name):
        fail("%s has no cell %s" % (gds, name))
    top = layout.cell(name)

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index))

    activ = region(ACTIV)
    psd = region(PSD)
    digisub = region(DIGISUB)
    chip = db.Region(top.bbox())
    pwell = chip - region(PWELL_BLOCK) - region(NWELL) - (digisub - digisub.sized(-1))
    n_activ = ((activ - (psd + region(NSD_BLOCK))) & pwell).merged()
    ties = (activ & psd) & pwell
    reach = int(round(limit / layout.dbu))
    far = (n_activ - ties.sized(reach)).merged()

    if n_activ.is_empty():
        print("tie_reach: %s: no N+Activ in PWell" % name)
        return 0
    parts = list(far.each())
    for part in parts:
        box = part.bbox()
        print("tie_reach: %s: N+Activ farther than %g um from a pSD-PWell tie, %.3f um2 in (%.3f, %.3f; %.3f, %.3f)"
              % (name, limit, part.area() * layout.dbu ** 2, box.left * layout.dbu, box.bottom * layout.dbu,
                 box.right * layout.dbu, box.top * layout.dbu))
    print("tie_reach: %s: %d N+Activ shapes, %d parts too far" % (name, n_activ.count(), len(parts)))
    return 1 if parts else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
