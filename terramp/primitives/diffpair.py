# Interdigitated differential pair

from __future__ import annotations

from dataclasses import dataclass, field

from ..layout import array, centroid
from ..layout import rules as r
from ..layout.tcl import Cell, LayoutError
from ..spice import Subcircuit


@dataclass
class DiffPair:
    """Two equal devices on a common source, interdigitated about a common centre.

    fingers is the count of each device in each row. With one row the pattern is ABBA for two
    fingers and ABAB BABA for four. A pair needs an even total for each device, because two
    devices cannot both hold the single centre slot of a grid.
    """

    name: str
    device: str
    w_um: float
    l_um: float
    fingers: int = 2
    rows: int = 1
    _plan: array.ArrayPlan | None = field(default=None, repr=False)

    checks = ("fingers", "ring")

    def ports(self) -> list[str]:
        return ["D1", "D2", "G1", "G2", "S", "B"]

    def validate(self) -> array.ArrayPlan:
        if self._plan is not None:
            return self._plan
        device = r.mosfet(self.device)
        w, l = r.nm(self.w_um, "w_um"), r.nm(self.l_um, "l_um")
        device.check_size(w, l, "finger")
        if w > array.MAX_FINGER_W:
            raise LayoutError(f"w_um = {self.w_um} um is wider than the {array.MAX_FINGER_W / 1000:g} um "
                              "that keeps every diffusion within 15 um of a tap")
        if isinstance(self.fingers, bool) or not isinstance(self.fingers, int) or self.fingers < 1:
            raise LayoutError(f"fingers = {self.fingers!r} must be a whole number of at least 1")
        if isinstance(self.rows, bool) or not isinstance(self.rows, int) or self.rows < 1:
            raise LayoutError(f"rows = {self.rows!r} must be a whole number of at least 1")
        total = self.fingers * self.rows
        if total % 2:
            raise LayoutError(
                f"fingers = {self.fingers} in {self.rows} row(s) gives each device {total} fingers, an odd "
                "count, and two devices cannot share the centre slot, so the pair cannot be placed in "
                "common centroid; use an even count or two rows")
        grid = centroid.place({"A": total, "B": total}, self.rows)
        nets = {"A": array.Terminals(drain="D1", gate="G1", source="S"),
                "B": array.Terminals(drain="D2", gate="G2", source="S")}
        self._plan = array.ArrayPlan(device, w, l, grid, nets,
                                     sd_buses=["S", "D1", "D2"], gate_buses=["G1", "G2"])
        return self._plan

    def layout(self) -> Cell:
        plan = self.validate()
        cell = Cell(self.name)
        array.draw(cell, plan)
        return cell

    def subcircuit(self) -> Subcircuit:
        plan = self.validate()
        title = (f"differential pair of {self.device}, {self.fingers * self.rows} fingers per device, "
                 f"w = {self.w_um} um, l = {self.l_um} um")
        return array.subcircuit(self.name, plan, self.ports(), title)
