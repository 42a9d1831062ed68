# RAMP load trim

from __future__ import annotations

from dataclasses import dataclass

from .. import sizing
from ..layout.tcl import Box, Cell, LayoutError, snap
from ..primitives import mimarray
from ..spice import Subcircuit, fmt

STUB = 300
STUB_REACH = 1500


@dataclass
class RampTrim:
    """One square cap_mim_m3_1 on the internal ramp, sized so that the internal ramp takes the
    charge of the converter ramp with its RAMP load, from 0 V to VREF."""

    name: str
    ramp_load_f: float = sizing.RAMP_LOAD_F

    checks = ()

    def ports(self) -> list[str]:
        return ["T", "VSS"]

    def validate(self) -> int:
        try:
            side = sizing.trim_side_um(self.ramp_load_f)
        except sizing.SizingError as error:
            raise LayoutError(str(error)) from None
        side_nm = snap(side * 1000)
        if side_nm > mimarray.UNIT_MAX:
            raise LayoutError(f"ramp_load = {self.ramp_load_f * 1e15:g} fF needs a trim side of {side:.2f} um, "
                              f"above the kit's {mimarray.UNIT_MAX / 1000:g} um for one cap_mim_m3_1")
        return side_nm

    def capacitance_f(self) -> float:
        area_cap, growth = sizing.MIM_CORNERS["typical"]
        return area_cap * (self.validate() / 1000 + growth) ** 2

    def layout(self) -> Cell:
        side = self.validate()
        cell = Cell(self.name)
        capm = Box(0, 0, side, side)
        plate = capm.grow(mimarray.PLATE_MARGIN)
        cell.paint("m3", plate)
        cell.paint("mimcap", capm)

        # top plate contact at the centre, out on metal4 past the plate
        pad = mimarray.contact(cell, capm)
        middle = (pad.y0 + pad.y1) // 2
        stub = Box(pad.x0, middle - STUB // 2, plate.x1 + STUB_REACH, middle + STUB // 2)
        cell.paint("m4", stub)
        cell.port("T", "metal4", Box(stub.x1 - 1000, stub.y0, stub.x1, stub.y1))
        cell.port("VSS", "metal3", Box(plate.x0, plate.y0, plate.x0 + 1000, plate.y0 + 1000))
        return cell

    def subcircuit(self) -> Subcircuit:
        side = self.validate()
        sub = Subcircuit(self.name, self.ports(),
                         title=f"RAMP trim for a {self.ramp_load_f * 1e15:g} fF load, "
                               f"{self.capacitance_f() * 1e15:.1f} fF typical")
        sub.device("C", ["T", "VSS"], "sky130_fd_pr__cap_mim_m3_1", f"w={fmt(side)} l={fmt(side)}")
        return sub
