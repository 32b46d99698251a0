"""EXTBlock over the rppd resistors"""

import argparse
import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

# Rppd.d asks for 0.18 um around the resistor poly, and EXTB.b for 0.31 um between
# blocks, so gaps under 0.32 um between neighbours are closed.
ENCLOSURE_UM = 0.18
CLOSE_UM = 0.16


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()

    # Resistor poly: every GatPoly shape that touches a resistor body
    def region(pair):
        return db.Region(top.begin_shapes_rec(layout.layer(*pair)))

    bodies = region(POLYRES)
    if bodies.is_empty():
        sys.exit(f"extblock: no rppd body ({POLYRES[0]}/{POLYRES[1]}) in {path}")
    poly = (region(GATPOLY) + bodies).merged().interacting(bodies)

    # Grow, close the gaps and write back
    grow = int(round(ENCLOSURE_UM / layout.dbu))
    close = int(round(CLOSE_UM / layout.dbu))
    block = poly.sized(grow).sized(close).sized(-close)
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
    layout.write(path)
    return bodies.count(), block.count()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    args = parser.parse_args()
    bodies, blocks = add_extblock(args.gds)
    print(f"extblock: {bodies} resistor bodies under {blocks} EXTBlock shapes in {args.gds}")


if __name__ == "__main__":
    main()
