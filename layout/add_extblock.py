"""EXTBlock fix-up for rppd resistors"""

import sys

import klayout.db as db

POLYRES = (128, 0)
PSD = (14, 0)
EXTBLOCK = (111, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    polyres = layout.find_layer(*POLYRES)
    psd = layout.find_layer(*PSD)
    extblock = layout.layer(*EXTBLOCK)
    count = 0
    if polyres is not None and psd is not None:
        for cell in layout.each_cell():
            if not cell.name.startswith("rppd") or cell.shapes(polyres).is_empty():
                continue
            if not cell.shapes(extblock).is_empty():
                continue
            # Cover the body and both contact heads, as the kit's own PCell does
            cell.shapes(extblock).insert(db.Region(cell.shapes(psd)))
            count += 1
    layout.write(path)
    print(f"EXTBlock added to {count} resistor cell(s) in {path}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: add_extblock.py LAYOUT.gds")
    main(sys.argv[1])
