# SKY130 rules and devices used by the generators

from __future__ import annotations

from dataclasses import dataclass

from .tcl import LayoutError

# widths, spacings and enclosures in nm
LICON = 170
LICON_TO_GATE = 55
DIFF_EXTENSION = 265
DIFF_SPACE = 270
POLY_ENDCAP = 130
POLY_CONTACT_TO_DIFF = 235
POLY_ENCLOSURE = 50
POLY_ENCLOSURE_END = 80
LI_ENCLOSURE_END = 80
MCON_M1_SIDE = 30
MCON_M1_END = 60
VIA1 = 260
VIA2 = 280
STRAP = 230
VIA_PAD = 320
BUS = 300
BUS_PITCH = 500
TRACK_PITCH = 500
NWELL_ENCLOSURE = 180


@dataclass(frozen=True)
class Mosfet:
    name: str
    polarity: str
    channel: str
    diffusion: str
    contact: str
    l_min: int
    l_max: int = 20000
    w_min: int = 420
    w_max: int = 100000

    @property
    def model(self) -> str:
        return f"sky130_fd_pr__{self.name}"

    def check_size(self, w: int, l: int, what: str = "") -> None:
        prefix = f"{what} " if what else ""
        if not self.l_min <= l <= self.l_max:
            raise LayoutError(f"{prefix}l = {l / 1000:g} um is outside the {self.name} model bins "
                              f"({self.l_min / 1000:g} um to {self.l_max / 1000:g} um)")
        if not self.w_min <= w <= self.w_max:
            raise LayoutError(f"{prefix}w = {w / 1000:g} um is outside the {self.name} model bins "
                              f"({self.w_min / 1000:g} um to {self.w_max / 1000:g} um)")


# The model bins of all four devices stop at L = 20.2 um, W from 0.42 um up.
MOSFETS = {
    device.name: device for device in (
        Mosfet("nfet_01v8", "n", "nfet", "ndiff", "ndc", 150),
        Mosfet("nfet_01v8_lvt", "n", "nfetlvt", "ndiff", "ndc", 150),
        Mosfet("pfet_01v8", "p", "pfet", "pdiff", "pdc", 150),
        Mosfet("pfet_01v8_lvt", "p", "pfetlvt", "pdiff", "pdc", 350),
    )
}


def mosfet(name: str) -> Mosfet:
    try:
        return MOSFETS[name]
    except KeyError:
        raise LayoutError(f"device = {name!r} is not a known device; "
                          f"use one of {', '.join(sorted(MOSFETS))}") from None


def nm(value_um: float, what: str) -> int:
    """Convert microns to nm on the 5 nm grid, refusing values off the grid."""
    value = round(value_um * 1000, 6)
    if abs(value - round(value)) > 1e-6 or round(value) % 5:
        raise LayoutError(f"{what} = {value_um} um is not on the 5 nm grid")
    return int(round(value))


def whole_number(value, what: str, least: int = 1) -> int:
    """Refuse anything but an int of at least `least` (a bool or a float included)."""
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise LayoutError(f"{what} = {value!r} must be a whole number of at least {least}")
    return value
