# =============================================================================
# gdsfix.py             EXTBlock over rppd bodies in a Magic GDS
# =============================================================================
# Magic's IHP output leaves out the EXTBlock marker that the kit's rppd carries,
# so it is added here over the pSD of every PolyRes body, as the kit's PCell
# draws it.

import sys

import klayout.db as db

PSD      = (14, 0)
POLYRES  = (128, 0)
EXTBLOCK = (111, 0)


def mark_resistors(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()

    psd = db.Region(top.begin_shapes_rec(layout.layer(*PSD)))
    body = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    marker = psd.interacting(body).merged()
    top.shapes(layout.layer(*EXTBLOCK)).insert(marker)

    layout.write(path)
    return marker.count()


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: gdsfix.py CELL.gds")
    print(f"{sys.argv[1]}: EXTBlock over {mark_resistors(sys.argv[1])} resistor areas")
