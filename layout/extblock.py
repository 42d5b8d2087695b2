# Adds EXTBlock (111/0) over each rppd that Magic wrote without it, run as klayout -zz -r layout/extblock.py -rd gds=FILE
import pya

layout = pya.Layout()
layout.read(gds)
body_layer = layout.layer(128, 0)
poly_layer = layout.layer(5, 0)
block_layer = layout.layer(111, 0)

# The block covers the resistor's poly, heads included, by the 0.18 um of rule Rppd.d
margin = int(round(0.18 / layout.dbu))
added = False
for cell in layout.each_cell():
    bodies = pya.Region(cell.shapes(body_layer))
    if bodies.is_empty():
        continue
    heads = pya.Region(cell.shapes(poly_layer)).interacting(bodies.sized(1))
    cell.shapes(block_layer).insert((bodies + heads).merged().sized(margin))
    added = True

if added:
    options = pya.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(gds, options)
