"""Add the rhigh implant layers that Magic leaves out of its GDS."""
import sys

import klayout.db as db

POLYRES = (128, 0)
PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    polyres = layout.layer(*POLYRES)
    psd = layout.layer(*PSD)
    added = 0
    for cell in layout.each_cell():
        if cell.shapes(polyres).is_empty():
            continue
        # the kit's rhigh draws nSD and EXTBlock on its pSD outline
        region = db.Region(cell.shapes(psd))
        for layer in (NSD, EXTBLOCK):
            cell.shapes(layout.layer(*layer)).insert(region)
        added += 1
    if added == 0:
        sys.exit(f"{source}: no rhigh cell found")
    layout.write(target)
    print(f"{target}: nSD and EXTBlock added to {added} rhigh cells")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
