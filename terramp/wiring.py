# Wiring capacitance by hand

from __future__ import annotations

import bisect
import math
import os
from dataclasses import dataclass
from pathlib import Path

from .layout.tcl import Box

# drawer layers, lowest first, and the kit's extraction types for them
TYPES = {"li": "allli", "m1": "allm1", "m2": "allm2"}
CUTS = {"mcon", "via1"}

# Magic's figure against the hand calculation for a net drawn alone. The hand figure counts
# the fringe of an upper layer's edges over a lower layer of the same net as if it saw the
# substrate, so it runs a little high.
AGREEMENT = (0.9, 1.1)


class WiringError(ValueError):
    """A tech file, a shape list or a comparison that the hand calculation cannot use."""


@dataclass(frozen=True)
class Plate:
    area_af_um2: float
    perimeter_af_um: float


def kit_tech() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise WiringError("PDK_ROOT is not set, so the kit's Magic tech file cannot be found")
    return Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"


def read_tech(path: str | Path | None = None) -> dict[str, Plate]:
    """Area and perimeter capacitance to the substrate of each drawer layer, as the nominal
    variant of the kit's Magic extraction style gives them."""
    path = Path(path) if path is not None else kit_tech()
    try:
        text = path.read_text()
    except OSError as error:
        raise WiringError(f"{path}: cannot read the tech file ({error.strerror or error})") from None

    # take the extract section's defaults while the nominal variant () applies
    values: dict[tuple[str, str], float] = {}
    inside = False
    nominal = True
    for number, raw in enumerate(text.splitlines(), start=1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        if not inside:
            inside = words == ["extract"]
            continue
        if words == ["end"]:
            break
        if words[0] == "variants":
            nominal = "()" in "".join(words[1:]).split(",")
            continue
        if words[0] not in ("defaultareacap", "defaultperimeter") or not nominal:
            continue
        if len(words) not in (4, 6):
            raise WiringError(f"{path}:{number}: {words[0]} needs types, plane, an optional pair of types "
                              f"and plane under them, and a value: {raw.strip()!r}")
        if words[1] not in TYPES.values() or len(words) != 4:
            continue
        try:
            value = float(words[3])
        except ValueError:
            raise WiringError(f"{path}:{number}: {words[3]!r} is not a capacitance") from None
        if not math.isfinite(value) or value <= 0:
            raise WiringError(f"{path}:{number}: capacitance {value} must be positive")
        values.setdefault((words[0], words[1]), value)
    if not inside:
        raise WiringError(f"{path}: no extract section")

    plates = {}
    for layer, kind in TYPES.items():
        area = values.get(("defaultareacap", kind))
        perimeter = values.get(("defaultperimeter", kind))
        if area is None or perimeter is None:
            raise WiringError(f"{path}: no nominal defaultareacap and defaultperimeter for {kind} ({layer})")
        plates[layer] = Plate(area, perimeter)
    return plates


def outline(boxes: list[Box]) -> tuple[float, float]:
    """Area (um2) and perimeter (um) of the union of boxes given in nm."""
    xs = sorted({box.x0 for box in boxes} | {box.x1 for box in boxes})
    ys = sorted({box.y0 for box in boxes} | {box.y1 for box in boxes})
    covered = set()
    for box in boxes:
        for i in range(bisect.bisect_left(xs, box.x0), bisect.bisect_left(xs, box.x1)):
            for j in range(bisect.bisect_left(ys, box.y0), bisect.bisect_left(ys, box.y1)):
                covered.add((i, j))

    # sum the grid cells, and each cell side that borders no covered cell
    area = 0
    perimeter = 0
    for i, j in covered:
        width, height = xs[i + 1] - xs[i], ys[j + 1] - ys[j]
        area += width * height
        for (di, dj), length in (((-1, 0), height), ((1, 0), height), ((0, -1), width), ((0, 1), width)):
            if (i + di, j + dj) not in covered:
                perimeter += length
    return area / 1e6, perimeter / 1e3


def overlap(one: Box, two: Box) -> Box | None:
    x0, y0, x1, y1 = max(one.x0, two.x0), max(one.y0, two.y0), min(one.x1, two.x1), min(one.y1, two.y1)
    return Box(x0, y0, x1, y1) if x0 < x1 and y0 < y1 else None


def hand_capacitance(shapes: list[tuple[str, Box]], plates: dict[str, Plate]) -> float:
    """Capacitance in farads from one net's shapes to the substrate: each layer's merged area and
    perimeter times the kit's figures, an upper layer's area counted only where no lower layer
    of the net lies under it."""
    layers: dict[str, list[Box]] = {}
    for layer, box in shapes:
        if layer in CUTS:
            continue
        if layer not in plates:
            raise WiringError(f"no capacitance is known for layer {layer}")
        layers.setdefault(layer, []).append(box)
    if not layers:
        raise WiringError("the net has no wiring to compute")

    total = 0.0
    below: list[Box] = []
    for layer in [name for name in plates if name in layers]:
        area, perimeter = outline(layers[layer])
        shielded = [common for box in layers[layer] for other in below if (common := overlap(box, other))]
        if shielded:
            area -= outline(shielded)[0]
        total += area * plates[layer].area_af_um2 + perimeter * plates[layer].perimeter_af_um
        below += layers[layer]
    return total * 1e-18


def agreement(extracted_f: float, hand_f: float, band: tuple[float, float] = AGREEMENT) -> float:
    """Extracted over hand capacitance, which must lie within band."""
    for name, value in (("extracted", extracted_f), ("hand", hand_f)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise WiringError(f"the {name} capacitance {value!r} must be a positive number")
    # round away the last bits of the division, so that a ratio on a limit holds
    ratio = round(extracted_f / hand_f, 9)
    if not band[0] <= ratio <= band[1]:
        raise WiringError(f"extracted {extracted_f * 1e15:.3f} fF is {ratio:.3f} of the hand figure "
                          f"{hand_f * 1e15:.3f} fF, outside {band[0]} to {band[1]}")
    return ratio
