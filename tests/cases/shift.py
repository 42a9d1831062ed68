# Finger shift on a built GDS

import klayout.db as db

DIFF = (65, 20)
POLY = (66, 20)


def shift_finger(source, target, index, dx_nm):
    """Move the diffusion and poly of the index-th gate (ordered by y, then x) by dx_nm
    and write the flattened layout to target. Contacts and metal stay put, so the nets hold."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    top.flatten(True)
    diff = layout.layer(*DIFF)
    poly = layout.layer(*POLY)
    gates = (db.Region(top.shapes(diff)) & db.Region(top.shapes(poly))).merged()
    boxes = sorted((polygon.bbox() for polygon in gates.each()), key=lambda box: (box.bottom, box.left))
    gate = boxes[index]
    column = db.Box(gate.left - 300, gate.bottom - 200, gate.right + 300, gate.top + 200)

    # move every diffusion and poly shape that touches the finger's column
    step = round(dx_nm / (layout.dbu * 1000))
    for layer in (diff, poly):
        region = db.Region(top.shapes(layer)).merged()
        touched = region.interacting(db.Region(column))
        top.shapes(layer).clear()
        top.shapes(layer).insert((region - touched) + touched.moved(step, 0))
    layout.write(str(target))
    return (gate.left + gate.right) / 2 * layout.dbu


def _flattened(source, layer):
    """The flattened top cell of a GDS file and the merged shapes of one of its layers."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    top.flatten(True)
    number = layout.layer(*layer)
    return layout, top, number, db.Region(top.shapes(number)).merged()


def shift_polygon(source, target, layer, index, dx_nm, inside=None):
    """Move the index-th polygon (ordered by y, then x) of one layer by dx_nm and write the
    flattened layout to target. With inside, only polygons within that layer count."""
    layout, top, number, region = _flattened(source, layer)
    pool = region if inside is None else region & db.Region(top.shapes(layout.layer(*inside)))
    polygons = sorted(pool.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))
    chosen = db.Region(polygons[index])
    moved = region.interacting(chosen)
    step = round(dx_nm / (layout.dbu * 1000))
    top.shapes(number).clear()
    top.shapes(number).insert((region - moved) + moved.moved(step, 0))
    layout.write(str(target))


def remove_polygon(source, target, layer, index, also=()):
    """Delete the index-th polygon (ordered by y, then x) of one layer, and the shapes of the
    layers in also that it holds, and write the flattened layout to target."""
    layout, top, number, region = _flattened(source, layer)
    polygons = sorted(region.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))
    chosen = db.Region(polygons[index])
    top.shapes(number).clear()
    top.shapes(number).insert(region - chosen)
    for other in also:
        shapes = top.shapes(layout.layer(*other))
        kept = db.Region(shapes).merged() - db.Region(shapes).merged().inside(chosen)
        shapes.clear()
        shapes.insert(kept)
    layout.write(str(target))


def remove_layer(source, target, *layers):
    """Delete every shape of the layers given and write the flattened layout to target."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    top.flatten(True)
    for layer in layers:
        top.shapes(layout.layer(*layer)).clear()
    layout.write(str(target))
