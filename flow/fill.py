# Block fill for the routed sequencer
import pya

layout = pya.Layout()
layout.read(in_gds)  # noqa: F821 (set by klayout -rd)
top = layout.top_cell()
dbu = layout.dbu


def shapes(layer, datatype=0):
    return pya.Region(top.begin_shapes_rec(layout.layer(layer, datatype))).merged()


def grow(region, distance):
    return region.sized(round(distance / dbu))


def edges(region, distance):
    return grow(region, distance) - grow(region, -distance)


def box(left, bottom, right, top_edge):
    return pya.Box(round(left / dbu), round(bottom / dbu), round(right / dbu), round(top_edge / dbu))


def pattern(name, boxes):
    cell = layout.create_cell(name)
    for (layer, datatype), shape in boxes:
        cell.shapes(layout.layer(layer, datatype)).insert(shape)
    return cell


def place(region, cell, step_x, step_y, margin=0.0):
    # Let every polygon choose its own origin, and return what is left
    left = pya.Region()
    extent = cell.bbox()
    top.fill_region(region, cell.cell_index(), extent,
                    pya.Vector(round(step_x / dbu), 0), pya.Vector(0, round(step_y / dbu)),
                    None, left, pya.Vector(round(margin / dbu), round(margin / dbu)), None)
    return left


def report(name, layer):
    drawn = shapes(layer)
    total = (drawn | shapes(layer, 22)).merged()
    print(f"fill: {name} {100 * drawn.area() / frame.area():.1f}% drawn, "
          f"{100 * total.area() / frame.area():.1f}% with fill")


# Fill the whole die with the PDK filler's keep-out distances
# The PDK's filler macros fill only inside an EdgeSeal ring and fix their metal pitch in batch mode,
# which leaves this block below the global density floors, so the patterns here are denser.
frame = pya.Region(top.bbox())
trans = shapes(26)
no_metal_fill = shapes(160)

# Keep Activ and GatPoly fill clear of devices, wells and each other
activ, gatpoly, contact = shapes(1), shapes(5), shapes(6)
keep_activ = (grow(gatpoly | contact, 1.1) | grow(activ, 0.42) | grow(trans, 1.0)
              | edges(shapes(31), 1.0) | edges(shapes(46, 21), 1.5) | shapes(1, 23))
keep_gatpoly = (grow(shapes(5, 22), 0.8) | grow(trans, 1.1) | edges(shapes(31), 1.1) | shapes(5, 23)
                | grow(activ | gatpoly | contact | shapes(14) | shapes(7, 21) | shapes(28), 1.1))

# Fill Activ with dummy gates across it, then Activ alone
# The GatPoly stripe overhangs the Activ square by 0.2 um to give the filler's end cap.
gate_cell = pattern("ACTIV_GATPOLY_FILL", [((1, 22), box(0.2, 0.0, 4.0, 3.8)), ((5, 22), box(0.0, 1.2, 4.2, 2.6))])
place(frame - keep_activ - keep_gatpoly, gate_cell, 5.05, 4.3)
placed = shapes(1, 22) | shapes(5, 22)
activ_cell = pattern("ACTIV_FILL", [((1, 22), box(0.0, 0.0, 2.0, 2.0))])
place(frame - keep_activ - grow(placed, 0.42), activ_cell, 2.5, 2.5)

# Fill Metal1 to Metal5 with large squares, then small ones
for name, layer, size, space in (("Metal1", 8, 3.0, 1.0), ("Metal2", 10, 3.0, 1.0), ("Metal3", 30, 3.0, 1.0),
                                 ("Metal4", 50, 3.0, 1.0), ("Metal5", 67, 3.0, 1.0)):
    keep = (grow(shapes(layer) | shapes(layer, 22), 0.42) | grow(trans, 1.0) | trans
            | shapes(layer, 23) | shapes(layer, 24) | no_metal_fill)
    large = pattern(f"{name.upper()}_FILL_LARGE", [((layer, 22), box(0.0, 0.0, size, size))])
    left = place(frame - keep, large, size + space, size + space, 0.42)
    small = pattern(f"{name.upper()}_FILL_SMALL", [((layer, 22), box(0.0, 0.0, 1.0, 1.0))])
    place(left, small, 1.5, 1.5)

# Fill TopMetal1 and TopMetal2 with the PDK filler's pattern
for name, layer in (("TopMetal1", 126), ("TopMetal2", 134)):
    keep = (grow(shapes(layer), 3.0) | grow(trans, 4.9) | shapes(layer, 22) | shapes(layer, 23)
            | shapes(layer, 24) | trans | no_metal_fill)
    cell = pattern(f"{name.upper()}_FILL", [((layer, 22), box(0.0, 0.0, 5.0, 10.0))])
    place(frame - keep, cell, 8.05, 13.05)

# Print the densities and write the filled block
for name, layer in (("Activ", 1), ("GatPoly", 5), ("Metal1", 8), ("Metal2", 10), ("Metal3", 30),
                    ("Metal4", 50), ("Metal5", 67), ("TopMetal1", 126), ("TopMetal2", 134)):
    report(name, layer)
layout.write(out_gds)  # noqa: F821
