"""Adds the EXTBlock layer over every rppd of a GDS that Magic wrote.

Magic writes rppd as GatPoly, SalBlock and pSD alone, and both the kit's DRC
deck and Magic's own GDS reader need EXTBlock over the resistor to see it.
Magic reads layers cell by cell, and it writes the pSD between close strips
in the parent cell, so a layout with rppd is flattened and the block covers
each resistor's poly and the pSD around it.
"""

import argparse
import sys

import klayout.db as db

GATPOLY = (5, 0)
SALBLOCK = (28, 0)
PSD = (14, 0)
EXTBLOCK = (111, 0)
ENCLOSURE = 0.18


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    args = parser.parse_args(argv)

    layout = db.Layout()
    layout.read(args.gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"{args.gds} needs one top cell, it has {len(tops)}")
    top = tops[0]

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    resistors = region(GATPOLY).interacting(region(SALBLOCK))
    if resistors.is_empty():
        print(f"{args.gds}: no rppd, left as it is")
        return
    top.flatten(True)
    implant = region(PSD).interacting(resistors)
    block = (resistors.sized(round(ENCLOSURE / layout.dbu)) + implant).merged()
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
    layout.write(args.gds)
    print(f"{args.gds}: flattened, EXTBlock over {resistors.count()} resistors")


if __name__ == "__main__":
    main()
