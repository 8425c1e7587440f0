# EXTBlock over the poly resistors
import pya

gds = "build/layout/ota.gds"
GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

# Magic writes rppd without EXTBlock, which the kit's DRC and the extraction both need
layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
poly = pya.Region(top.begin_shapes_rec(layout.layer(*GATPOLY)))
bodies = pya.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
resistors = (poly + bodies).merged().interacting(bodies)
block = resistors.sized(round(0.18 / layout.dbu))
top.shapes(layout.layer(*EXTBLOCK)).insert(block)
layout.write(gds)
print(f"extblock: {resistors.count()} resistors covered in {gds}")
