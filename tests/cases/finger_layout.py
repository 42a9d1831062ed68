# Synthetic finger rows and tap rings

from __future__ import annotations

from pathlib import Path

import klayout.db as db

PITCH_NM = 2000

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20),
}
LABELS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5)}

# The source runs on li and the drain of the n-th device on the n-th metal, each with its
# own bus one micron lower than the last, so strips only ever cross buses of other layers.
METALS = ["li", "m1", "m2", "m3"]
STACK = ["licon", "li", "mcon", "m1", "via1", "m2", "via2", "m3"]
CUTS = {"licon": 170, "mcon": 170, "via1": 150, "via2": 200}
PAD_NM = 290


def _box(cell, layer, left, bottom, right, top):
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(db.Box(left, bottom, right, top))


def _square(cell, layer, x, y, side):
    _box(cell, layer, x - side // 2, y - side // 2, x + side // 2, y + side // 2)


def _contact(cell, x, y, metal):
    for layer in STACK[:STACK.index(metal) + 1]:
        _square(cell, layer, x, y, CUTS.get(layer, PAD_NM))


def _bus(cell, metal, name, left, right):
    level = METALS.index(metal)
    top = -1000 * (level + 1)
    _box(cell, metal, left, top - 200, right, top)
    label = cell.layout().layer(*LABELS[metal])
    cell.shapes(label).insert(db.Text(name, db.Trans(db.Point(left + 100, top - 100))))
    return top


def _fingers(cell, devices, shifts):
    names = sorted(set(devices), key=devices.index)
    if len(names) > len(METALS) - 1:
        raise ValueError(f"at most {len(METALS) - 1} devices, got {devices!r}")
    drains = {name: METALS[n + 1] for n, name in enumerate(names)}
    centres = [n * PITCH_NM + shifts.get(n, 0) for n in range(len(devices))]
    left, right = min(centres) - 500, max(centres) + 500

    # draw the fingers
    for x in centres:
        _box(cell, "diff", x - 500, 0, x + 500, 1000)
        _box(cell, "poly", x - 75, -200, x + 75, 1600)
    _box(cell, "poly", min(centres) - 75, 1400, max(centres) + 75, 1600)

    # route the sources on li
    bottom = _bus(cell, "li", "S", left, right)
    for x in centres:
        _contact(cell, x - 290, 500, "li")
        _box(cell, "li", x - 375, bottom, x - 205, 500)

    # route each drain on its own metal
    for name, metal in drains.items():
        bottom = _bus(cell, metal, f"D{name}", left, right)
        for x, device in zip(centres, devices):
            if device == name:
                _contact(cell, x + 290, 500, metal)
                _box(cell, metal, x + 205, bottom, x + 375, 500)
    return centres


def _write(path, build):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(Path(path).stem)
    result = build(cell)
    layout.write(str(path))
    return result


def row(path: str | Path, devices: str, shifts: dict[int, int] | None = None) -> list[int]:
    """Write one row of fingers, a letter a finger, with all gates on one poly bar.

    shifts moves the fingers at the given indices by that many nm in x. Returns the gate
    centres in nm."""
    return _write(path, lambda cell: _fingers(cell, devices, shifts or {}))


def ring(path: str | Path, gap_nm: int = 0, devices: str = "ABBA",
         gap_layers: tuple[str, ...] = ("tap", "li", "m1"),
         contact_sides: tuple[str, ...] = ("bottom", "top", "left", "right")) -> None:
    """Write a tap ring with li and m1 loops and licon contacts around a row of fingers.

    gap_nm > 0 cuts a gap of that height through gap_layers on the right side."""

    def build(cell):
        if devices:
            _fingers(cell, devices, {})
            inner = cell.bbox().enlarged(500, 500)
        else:
            inner = db.Box(0, 0, 4000, 2000)
        outer = inner.enlarged(400, 400)
        middle = inner.center().y
        gap = db.Region(db.Box(inner.right - 10, middle - gap_nm // 2,
                               outer.right + 10, middle + gap_nm - gap_nm // 2))

        # draw the loops
        for layer, inset in (("tap", 0), ("li", 50), ("m1", 50)):
            shape = db.Region(outer.enlarged(-inset, -inset)) - db.Region(inner.enlarged(inset, inset))
            if gap_nm > 0 and layer in gap_layers:
                shape -= gap
            cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(shape)

        # place contacts on all four sides
        for x in range(inner.left + 200, inner.right - 200, 500):
            for side, y in (("bottom", inner.bottom - 200), ("top", inner.top + 200)):
                if side in contact_sides:
                    _square(cell, "licon", x, y, CUTS["licon"])
                    _square(cell, "mcon", x, y, CUTS["mcon"])
        for y in range(inner.bottom + 200, inner.top - 200, 500):
            for side, x in (("left", inner.left - 200), ("right", inner.right + 200)):
                if side in contact_sides:
                    _square(cell, "licon", x, y, CUTS["licon"])
                    _square(cell, "mcon", x, y, CUTS["mcon"])

        # label the ring net on metal1
        label = cell.layout().layer(*LABELS["m1"])
        cell.shapes(label).insert(db.Text("B", db.Trans(db.Point(inner.left, outer.bottom + 200))))

    _write(path, build)
