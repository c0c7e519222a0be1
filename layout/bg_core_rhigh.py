"""Adds the rhigh layers that Magic leaves out: nSD (7/0) and EXTBlock (111/0), each equal to
the pSD that Magic writes around the resistor, as in the kit's own rhigh cell.

    $PYTHON_EXE layout/bg_core_rhigh.py IN.gds OUT.gds
"""
import sys

import klayout.db as db

POLYRES = (128, 0)
PSD = (14, 0)
ADDED = [(7, 0), (111, 0)]


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    polyres = layout.find_layer(*POLYRES)
    psd = layout.find_layer(*PSD)
    if polyres is None or psd is None:
        sys.exit(f"{source}: no rhigh body (128/0) or no pSD (14/0)")
    added = [layout.layer(*pair) for pair in ADDED]
    cells = 0
    for cell in layout.each_cell():
        if cell.shapes(polyres).is_empty():
            continue
        region = db.Region(cell.shapes(psd))
        if region.is_empty():
            sys.exit(f"{source}: rhigh cell {cell.name} has no pSD")
        for layer in added:
            cell.shapes(layer).insert(region)
        cells += 1
    if cells == 0:
        sys.exit(f"{source}: no rhigh cell found")
    layout.write(target)
    print(f"{target}: nSD and EXTBlock added in {cells} rhigh cell(s)")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
