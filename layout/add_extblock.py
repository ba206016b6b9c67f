# EXTBlock over the rppd resistors of a drawn cell

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
ENCLOSURE = 0.18


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    gatpoly = layout.layer(*GATPOLY)
    polyres = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    grow = int(round(ENCLOSURE / layout.dbu))

    # Cover each resistor cell's poly, heads included, with one rectangle
    count = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd_"):
            continue
        body = db.Region(cell.shapes(polyres)) + db.Region(cell.shapes(gatpoly))
        if body.is_empty():
            raise SystemExit(f"{cell.name} has no resistor poly")
        cell.shapes(extblock).insert(body.bbox().enlarged(grow, grow))
        count += 1
    if count == 0:
        raise SystemExit("no rppd cell in the layout")
    layout.write(path)
    print(f"added EXTBlock to {count} rppd cells in {path}")


def main():
    if len(sys.argv) < 2:
        raise SystemExit("usage: add_extblock.py GDS [GDS ...]")
    for path in sys.argv[1:]:
        add_extblock(path)


if __name__ == "__main__":
    main()
