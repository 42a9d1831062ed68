# Serpentine res_xhigh_po resistor

from __future__ import annotations

from dataclasses import dataclass

from ..layout import ring as guard
from ..layout import rules as r
from ..layout.tcl import Box, Cell, LayoutError, snap
from ..spice import Subcircuit, fmt

# kit widths of res_xhigh_po, in nm, with the model name of each
WIDTHS = {350: "0p35", 690: "0p69", 1410: "1p41", 2850: "2p85", 5730: "5p73"}
SHEET_OHM = 2000.0
HEAD = 2160
# Magic extracts l as the drawn body plus 160 nm
LENGTH_EXTRA = 160
L_MIN = 500
L_MAX = 200000
SPACE = 480
MARGIN = 1200
PORT_STUB = 600


# The model's reference temperature. ngspice 45 applies no temperature coefficient to the
# kit's voltage-dependent body resistor, so a simulation at 27 C returns the 25 C body value.
TNOM_C = 25.0


def segment_ohm(w_nm: int, l_nm: int, temp_c: float = TNOM_C, sheet_ohm: float = SHEET_OHM) -> float:
    """Resistance of one segment from the kit's res_xhigh_po formula at low voltage,
    with the substrate at the terminal voltage and typical process."""
    w, l = w_nm / 1000.0, l_nm / 1000.0
    leff = l - 0.0592
    weff = w - 0.056
    crowded = weff - 0.0672 * max(0.69 - w, 0.0)
    head = 188.2 / (crowded + 1.41)
    body = sheet_ohm * leff / crowded
    dt = temp_c - 25.0
    body_tc1 = -1.47e-3 - 5e-7 * sheet_ohm
    body_factor = 1 + body_tc1 * dt + 2.7e-6 * dt * dt
    head_factor = 1 - 4.3e-4 * dt - 1.3e-5 * dt * dt
    return 2 * head * head_factor + body * body_factor


@dataclass
class Resistor:
    """Equal straight segments in series, a dummy segment at each side and a ptap ring.

    Give either l_um (the model length of each segment) or value_ohm, from which the
    segment length is solved and rounded to the 5 nm grid.
    """

    name: str
    w_um: float
    segments: int
    l_um: float | None = None
    value_ohm: float | None = None
    device: str = "res_xhigh_po"

    checks = ("ring",)

    def ports(self) -> list[str]:
        return ["R0", "R1", "B"]

    def _width(self) -> int:
        w = r.nm(self.w_um, "w_um")
        if w not in WIDTHS:
            raise LayoutError(f"w_um = {self.w_um} um is not a width of res_xhigh_po; use one of "
                              f"{', '.join(f'{width / 1000:g}' for width in WIDTHS)} um")
        return w

    def validate(self) -> tuple[int, int]:
        """Return the width and the model length of each segment in nm."""
        if self.device != "res_xhigh_po":
            raise LayoutError(f"device = {self.device!r} is not a known resistor; use res_xhigh_po")
        w = self._width()
        r.whole_number(self.segments, "segments")
        if self.segments > 1 and self.segments % 2:
            raise LayoutError(
                f"segments = {self.segments} cannot be placed symmetrically: both terminals sit on the "
                "bottom edge, so a serpentine needs an even count (or a single segment)")
        if (self.l_um is None) == (self.value_ohm is None):
            raise LayoutError("give exactly one of l_um and value_ohm")
        if self.l_um is not None:
            l = r.nm(self.l_um, "l_um")
        else:
            l = self._solve_length(w)
        if not L_MIN <= l <= L_MAX:
            raise LayoutError(f"l_um = {l / 1000:g} um per segment is outside {L_MIN / 1000:g} um to "
                              f"{L_MAX / 1000:g} um")
        return w, l

    def _solve_length(self, w: int) -> int:
        target = self.value_ohm / self.segments
        shortest = segment_ohm(w, L_MIN)
        longest = segment_ohm(w, L_MAX)
        if not shortest <= target <= longest:
            raise LayoutError(
                f"value_ohm = {self.value_ohm:g} cannot be reached with w_um = {self.w_um} and "
                f"{self.segments} segments: each segment spans {shortest:.4g} ohm to {longest:.4g} ohm")
        per_nm = (segment_ohm(w, L_MAX) - shortest) / (L_MAX - L_MIN)
        return snap(L_MIN + (target - shortest) / per_nm)

    def value(self, temp_c: float = TNOM_C) -> float:
        """Two-terminal resistance from the kit model's formula, by default the typical value."""
        w, l = self.validate()
        return self.segments * segment_ohm(w, l, temp_c)

    def layout(self) -> Cell:
        w, l = self.validate()
        cell = Cell(self.name)
        body = l - LENGTH_EXTRA
        pitch = w + SPACE
        height = 2 * HEAD + body
        count = self.segments + 2
        x0 = MARGIN
        y0 = MARGIN
        inner = Box(0, 0, x0 + count * pitch - SPACE + MARGIN, y0 + height + MARGIN)

        heads = []
        for index in range(count):
            x = x0 + index * pitch
            bottom = Box(x, y0, x + w, y0 + HEAD)
            top = Box(x, y0 + HEAD + body, x + w, y0 + height)
            cell.paint("xpolyres", Box(x, y0 + HEAD, x + w, y0 + HEAD + body))
            for head, outer_end in ((bottom, "bottom"), (top, "top")):
                cell.paint("xpc", head)
                low, high = (90, 85) if outer_end == "bottom" else (85, 90)
                cell.paint("mcon", Box(head.x0 + 80, head.y0 + low, head.x1 - 80, head.y1 - high))
            heads.append((bottom, top))

        def metal(head: Box) -> Box:
            return Box(head.x0 + 50, head.y0 + 30, head.x1 - 50, head.y1 - 30)

        # series joints on metal1, alternating top and bottom
        active = heads[1:-1]
        for index in range(len(active) - 1):
            pick = 1 if index % 2 == 0 else 0
            left, right = metal(active[index][pick]), metal(active[index + 1][pick])
            cell.paint("m1", left.union(right))

        # dummies tie to the ring on metal1
        for head in heads[0]:
            box = metal(head)
            cell.paint("m1", Box(-200, box.y0, box.x1, box.y1))
        for head in heads[-1]:
            box = metal(head)
            cell.paint("m1", Box(box.x0, box.y0, inner.x1 + 200, box.y1))

        ring = guard.draw(cell, "ptap", inner)

        # terminals leave the ring on metal2
        ends = [active[0][0], active[-1][0] if self.segments > 1 else active[-1][1]]
        for port, head in zip(("R0", "R1"), ends):
            box = metal(head)
            cell.paint("m1", box)
            centre = snap((box.x0 + box.x1) / 2)
            half = r.VIA1 // 2
            if head.y0 == y0:
                y_via = box.y0 + 200
                stub = Box(centre - 150, ring.outer.y0 - PORT_STUB, centre + 150, y_via + half + 30)
                label = Box(stub.x0, stub.y0, stub.x1, stub.y0 + PORT_STUB - 100)
            else:
                y_via = box.y1 - 200
                stub = Box(centre - 150, y_via - half - 30, centre + 150, ring.outer.y1 + PORT_STUB)
                label = Box(stub.x0, stub.y1 - PORT_STUB + 100, stub.x1, stub.y1)
            cell.paint("m1", Box(centre - 160, y_via - half, centre + 160, y_via + half))
            cell.paint("via1", Box(centre - half, y_via - half, centre + half, y_via + half))
            cell.paint("m2", stub)
            cell.port(port, "metal2", label)
        bottom = ring.sides[0]
        cell.port("B", "metal1", Box(bottom.x0 + 2 * guard.WIDTH, bottom.y0,
                                     bottom.x0 + 4 * guard.WIDTH, bottom.y1))
        return cell

    def subcircuit(self) -> Subcircuit:
        w, l = self.validate()
        model = f"sky130_fd_pr__res_xhigh_po_{WIDTHS[w]}"
        sub = Subcircuit(self.name, self.ports(),
                         title=f"serpentine res_xhigh_po, {self.segments} segments of w = {w / 1000:g} um, "
                               f"l = {l / 1000:g} um, {self.value():.6g} ohm typical")
        nodes = ["R0"] + [f"N{index}" for index in range(1, self.segments)] + ["R1"]

        # The two dummy segments are left out: shorted to B they carry nothing, LVS drops them,
        # and every kit body costs a closed-loop run as much as a working one.
        for index in range(self.segments):
            sub.device("R", [nodes[index], nodes[index + 1], "B"], model, f"l={fmt(l)}")
        return sub
