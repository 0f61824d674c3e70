# Regulator core GDS fix-up

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)

# Rhi.c enclosure of the resistor poly by nSD and EXTBlock
ENCLOSURE = 0.18

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
grow = int(round(ENCLOSURE / layout.dbu))

# Close the gaps between stripes, which are narrower than the EXTBlock and nSD spacing
close = int(round(0.2 / layout.dbu))

# Magic leaves nSD and EXTBlock out of an rhigh, so add both over each stripe and its heads
for cell in layout.each_cell():
    if not cell.name.startswith("rhigh"):
        continue
    poly = db.Region(cell.shapes(layout.layer(*GATPOLY)))
    poly += db.Region(cell.shapes(layout.layer(*POLYRES)))
    cover = poly.merged().sized(grow + close).sized(-close)
    cell.shapes(layout.layer(*NSD)).insert(cover)
    cell.shapes(layout.layer(*EXTBLOCK)).insert(cover)
    print(f"{cell.name}: nSD and EXTBlock added")

layout.write(path)
