# Tap guard ring

from __future__ import annotations

from dataclasses import dataclass

from ..layout import rules as r
from ..layout.tcl import Box, Cell, LayoutError
from ..spice import Subcircuit

KINDS = {"ptap": ("psd", "psc"), "ntap": ("nsd", "nsc")}
WIDTH = 410
LI_WIDTH = 250


@dataclass
class Ring:
    kind: str
    inner: Box
    outer: Box
    sides: list[Box]


def check_kind(kind: str) -> None:
    if kind not in KINDS:
        raise LayoutError(f"kind = {kind!r} is not a ring kind; use ptap or ntap")


def draw(cell: Cell, kind: str, inner: Box, well: bool = True) -> Ring:
    """Draw a closed tap ring whose inside edge is the box, contacted up to metal1.

    An ntap ring also gets an n-well over the ring and everything inside it, unless well is False.
    """
    check_kind(kind)
    tap, contact = KINDS[kind]
    outer = inner.grow(WIDTH)
    sides = [
        Box(outer.x0, outer.y0, outer.x1, inner.y0),
        Box(outer.x0, inner.y1, outer.x1, outer.y1),
        Box(outer.x0, inner.y0, inner.x0, inner.y1),
        Box(inner.x1, inner.y0, outer.x1, inner.y1),
    ]
    if kind == "ntap" and well:
        cell.paint("nwell", outer.grow(r.NWELL_ENCLOSURE))

    # tap, li and metal1 loops
    for side in sides:
        cell.paint(tap, side)
    li_gap = (WIDTH - LI_WIDTH) // 2
    li_outer = outer.grow(-li_gap)
    li_inner = inner.grow(li_gap)
    for side in _loop(li_outer, li_inner):
        cell.paint("li", side)
    for side in sides:
        cell.paint("m1", side)

    # contact rows, stopped short of the corners
    half = r.LICON // 2
    middle = WIDTH // 2
    rows = [
        Box(inner.x0, outer.y0 + middle - half, inner.x1, outer.y0 + middle + half),
        Box(inner.x0, outer.y1 - middle - half, inner.x1, outer.y1 - middle + half),
        Box(outer.x0 + middle - half, inner.y0 + 100, outer.x0 + middle + half, inner.y1 - 100),
        Box(outer.x1 - middle - half, inner.y0 + 100, outer.x1 - middle + half, inner.y1 - 100),
    ]
    for row in rows:
        cell.paint(contact, row)
        cell.paint("mcon", row)
    return Ring(kind, inner, outer, sides)


def _loop(outer: Box, inner: Box) -> list[Box]:
    return [
        Box(outer.x0, outer.y0, outer.x1, inner.y0),
        Box(outer.x0, inner.y1, outer.x1, outer.y1),
        Box(outer.x0, inner.y0, inner.x0, inner.y1),
        Box(inner.x1, inner.y0, outer.x1, inner.y1),
    ]


@dataclass
class GuardRing:
    """A standalone ring around a clear box, one net and one port (B)."""

    name: str
    kind: str
    width_um: float
    height_um: float

    checks = ("ring",)

    def validate(self) -> None:
        check_kind(self.kind)
        for what, value in (("width_um", self.width_um), ("height_um", self.height_um)):
            r.nm(value, what)
            if value < 1.0:
                raise LayoutError(f"{what} = {value} um is below the 1 um that a ring can enclose")

    def layout(self) -> Cell:
        self.validate()
        cell = Cell(self.name)
        inner = Box(0, 0, r.nm(self.width_um, "width_um"), r.nm(self.height_um, "height_um"))
        ring = draw(cell, self.kind, inner)
        bottom = ring.sides[0]
        cell.port("B", "metal1", Box(bottom.x0 + WIDTH, bottom.y0, bottom.x0 + 2 * WIDTH, bottom.y1))
        return cell

    def subcircuit(self) -> Subcircuit:
        self.validate()
        return Subcircuit(self.name, ["B"], title=f"{self.kind} guard ring, {self.width_um} um x {self.height_um} um inside")
