"""Add the resistor layers that Magic leaves out of its GDS, which the kit's LVS needs.

Magic 8.3 writes rppd and rhigh without EXTBlock (111/0), and rhigh without nSD (7/0).
In each resistor master the body (POLYRES, 128/0) and its poly heads, grown by 0.18 um,
get EXTBlock, and rhigh masters get nSD on the same region, as the kit's own devices
have.
"""
import argparse

import klayout.db as db

POLYRES = (128, 0)
POLY = (5, 0)
EXTBLOCK = (111, 0)
NSD = (7, 0)
GROW = 0.18  # um


def fix(layout):
    grow = int(round(GROW / layout.dbu))
    fixed = []
    for cell in layout.each_cell():
        kind = cell.name.split("_")[0]
        if kind not in ("rppd", "rhigh"):
            continue
        bodies = db.Region(cell.shapes(layout.layer(*POLYRES)))
        if bodies.is_empty():
            raise SystemExit(f"{cell.name}: resistor master without a POLYRES body")
        poly = db.Region(cell.shapes(layout.layer(*POLY)))
        region = (bodies + poly.interacting(bodies)).merged().sized(grow)
        for layer in [EXTBLOCK] + ([NSD] if kind == "rhigh" else []):
            shapes = cell.shapes(layout.layer(*layer))
            missing = region - db.Region(shapes)
            shapes.insert(missing)
        fixed.append(cell.name)
    return fixed


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", help="GDS file, rewritten in place")
    args = parser.parse_args()
    layout = db.Layout()
    layout.read(args.gds)
    fixed = fix(layout)
    layout.write(args.gds)
    print(f"{args.gds}: resistor layers added in {', '.join(fixed) or 'no cell'}")


if __name__ == "__main__":
    main()
