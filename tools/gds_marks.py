# ------------------------------------------------------------------------------
# gds_marks.py   Adds the rhigh nSD mark that Magic leaves out
# ------------------------------------------------------------------------------
# python3 tools/gds_marks.py GDS    (any Python with the klayout module; rewrites GDS)
# Magic's GDS of an rhigh lacks nSD (7/0), so the kit reads it back as an rppd. The mark
# is Magic's own rule: the resistor body (PolyRes over GatPoly) and its heads, 0.18 um
# wider. EXTBlock comes from Magic itself (the cell's MASKHINTS_EXTBLOCK).
import sys

import klayout.db as db


GATPOLY = (5, 0)
POLYRES = (128, 0)
NSD     = (7, 0)
GROW_UM = 0.18


def main(argv):
    if len(argv) != 2:
        print("usage: gds_marks.py GDS", file=sys.stderr)
        return 2
    layout = db.Layout()
    layout.read(argv[1])
    tops = layout.top_cells()
    if len(tops) != 1:
        print(f"gds_marks.py: {argv[1]} has {len(tops)} top cells", file=sys.stderr)
        return 1
    top = tops[0]

    def region(layer):
        index = layout.find_layer(*layer)
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()

    body = region(POLYRES)
    heads = region(GATPOLY).interacting(body)
    mark = (body + heads).merged().sized(int(round(GROW_UM / layout.dbu)))
    nsd = layout.layer(*NSD)
    top.shapes(nsd).clear()
    top.shapes(nsd).insert(mark)
    layout.write(argv[1])
    print(f"gds_marks.py: nSD over {body.count()} rhigh bodies")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
