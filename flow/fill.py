import pya

DIE = pya.LayerInfo(189, 4)
SEAL = pya.LayerInfo(39, 0)
FILL_DATATYPE = 22
LAYERS = {
    "Activ": 1, "GatPoly": 5, "Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50,
    "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134,
}

layout = pya.CellView.active().layout()
top = layout.top_cell()
die = pya.Region(top.begin_shapes_rec(layout.layer(DIE))).bbox()
if die.empty():
    raise RuntimeError("no die boundary on 189/4")
if not pya.Region(top.begin_shapes_rec(layout.layer(SEAL))).is_empty():
    raise RuntimeError("the block already has shapes on the seal ring layer")

# seal ring around the die
# The kit's macros fill only the hole of the seal ring, which a block does not have. A ring is
# drawn just outside the die while they run and is removed before the layout is written.
seal = layout.find_layer(SEAL)
width = round(1.0 / layout.dbu)
ring = pya.Region(die.enlarged(width, width)) - pya.Region(die)
top.shapes(seal).insert(ring)

# kit fill
for path in macros.split(","):
    pya.Macro(path).run()

layout.delete_layer(seal)
layout.write(out_gds)

# density reached, drawn and fill over the die
for name, number in LAYERS.items():
    region = pya.Region()
    for datatype in (0, FILL_DATATYPE):
        index = layout.find_layer(number, datatype)
        if index is not None:
            region += pya.Region(top.begin_shapes_rec(index))
    print(f"density {name} {100 * region.merged().area() / die.area():.1f} %")
