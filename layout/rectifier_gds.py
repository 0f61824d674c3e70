# rhigh marker layers for the rectifier GDS

import sys

import klayout.db as db

PSD = (14, 0)
NSD = (7, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)

# Gaps between neighbouring segments are closed up to this width, as in a multi-stripe PCell
BRIDGE_UM = 0.3

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
top = layout.top_cell()
bridge = int(round(BRIDGE_UM / layout.dbu / 2))

# Collect the implant area of every rhigh segment
resistors = {cell.cell_index() for cell in layout.each_cell() if cell.name.startswith("rhigh")}
psd_index = layout.layer(*PSD)
implant = db.Region()
salblock = db.Region()
salblock_index = layout.layer(*SALBLOCK)
for layer_index, region in ((psd_index, implant), (salblock_index, salblock)):
    shapes = top.begin_shapes_rec(layer_index)
    while not shapes.at_end():
        if shapes.cell_index() in resistors:
            region.insert(shapes.shape().polygon.transformed(shapes.trans()))
        shapes.next()
print(f"rectifier_gds: {implant.count()} rhigh implant shapes found")
if implant.is_empty():
    sys.exit("rectifier_gds: no rhigh found, so no marker layers were added")

# Merge neighbours and add nSD and EXTBlock over the pSD area
implant = implant.sized(bridge).sized(-bridge).merged()
salblock = salblock.sized(bridge).sized(-bridge).merged()
for layer, region in ((PSD, implant), (NSD, implant), (EXTBLOCK, implant), (SALBLOCK, salblock)):
    top.shapes(layout.layer(*layer)).insert(region)
    print(f"rectifier_gds: {region.count()} shapes written on {layer[0]}/{layer[1]}")

layout.write(path)
print(f"rectifier_gds: {path} written")
