import sys

import klayout.db as db

# Magic writes rppd without EXTBlock (111/0), the layer by which the kit's decks know a poly
# resistor: each rppd cell gets one over its pSD extent, as the kit's own rppd cell has.


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: extblock.py CORE.gds")
    layout = db.Layout()
    layout.read(argv[1])
    psd = layout.find_layer(14, 0)
    if psd is None:
        sys.exit(f"extblock: no pSD layer in {argv[1]}")
    extblock = layout.layer(111, 0)
    count = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd_"):
            continue
        region = db.Region(cell.shapes(psd))
        if region.is_empty():
            sys.exit(f"extblock: rppd cell {cell.name} has no pSD")
        cell.shapes(extblock).insert(region.bbox())
        count += 1
    if count == 0:
        sys.exit(f"extblock: no rppd cell in {argv[1]}")
    layout.write(argv[1])
    print(f"extblock: {count} rppd cells marked in {argv[1]}")


if __name__ == "__main__":
    main(sys.argv)
