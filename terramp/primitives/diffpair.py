# Interdigitated differential pair

from __future__ import annotations

from dataclasses import dataclass, field

from ..layout import array, centroid
from ..layout import rules as r
from ..layout.tcl import LayoutError


@dataclass
class DiffPair(array.ArrayGenerator):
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

    def ports(self) -> list[str]:
        return ["D1", "D2", "G1", "G2", "S", "B"]

    def validate(self) -> array.ArrayPlan:
        if self._plan is not None:
            return self._plan
        device, w, l = array.finger_size(self.device, self.w_um, self.l_um)
        r.whole_number(self.fingers, "fingers")
        r.whole_number(self.rows, "rows")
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

    def title(self) -> str:
        return (f"differential pair of {self.device}, {self.fingers * self.rows} fingers per device, "
                f"w = {self.w_um} um, l = {self.l_um} um")
