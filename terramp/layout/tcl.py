# Magic Tcl writer

from __future__ import annotations

from dataclasses import dataclass, field

GRID_NM = 5


class LayoutError(ValueError):
    """A layout that cannot be drawn as asked."""


def snap(value_nm: float) -> int:
    """Round a coordinate in nanometres to the 5 nm grid."""
    return int(round(value_nm / GRID_NM)) * GRID_NM


def um(value_nm: int) -> str:
    if value_nm % GRID_NM:
        raise LayoutError(f"coordinate {value_nm} nm is off the {GRID_NM} nm grid")
    return f"{value_nm / 1000:.3f}um"


@dataclass(frozen=True)
class Box:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise LayoutError(f"empty box {self}")

    @property
    def width(self) -> int:
        return self.x1 - self.x0

    @property
    def height(self) -> int:
        return self.y1 - self.y0

    def grow(self, dx: int, dy: int | None = None) -> "Box":
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def moved(self, dx: int, dy: int) -> "Box":
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def union(self, other: "Box") -> "Box":
        return Box(min(self.x0, other.x0), min(self.y0, other.y0),
                   max(self.x1, other.x1), max(self.y1, other.y1))

    def tcl(self) -> str:
        return " ".join(um(v) for v in (self.x0, self.y0, self.x1, self.y1))


@dataclass
class Port:
    name: str
    layer: str
    box: Box


@dataclass
class Cell:
    """Paint, labels and ports of one flat Magic cell, kept in drawing order."""

    name: str
    lines: list[str] = field(default_factory=list)
    shapes: list[tuple[str, Box]] = field(default_factory=list)
    ports: list[Port] = field(default_factory=list)
    labels: list[tuple[str, str, Box]] = field(default_factory=list)
    reads: list[str] = field(default_factory=list)
    instances: list[tuple[str, Box]] = field(default_factory=list)
    wires: dict[str, list[tuple[str, Box]]] = field(default_factory=dict)

    def paint(self, layer: str, box: Box) -> None:
        self.shapes.append((layer, box))
        self.lines.append(f"box {box.tcl()}")
        self.lines.append(f"paint {layer}")

    def place(self, name: str, gds: str, x: int, y: int, bbox: Box, orientation: str = "") -> None:
        """Place subcell name, read from gds, with its origin at (x, y); bbox is its own box as placed.
        orientation h or v mirrors it about its origin, and 90 turns it a quarter clockwise, a point
        (px, py) of it landing at (x + py, y - px)."""
        if gds not in self.reads:
            self.reads.append(gds)
        self.instances.append((name, bbox.moved(x, y)))
        self.lines.append(f"box {um(x)} {um(y)} {um(x)} {um(y)}")
        self.lines.append(f"getcell {name} {orientation} child 0 0" if orientation else f"getcell {name} child 0 0")

    def wire(self, net: str, layer: str, box: Box) -> None:
        """Paint a routing shape and keep it under its net."""
        self.paint(layer, box)
        self.wires.setdefault(net, []).append((layer, box))

    def erase(self, layer: str, box: Box) -> None:
        self.lines.append(f"box {box.tcl()}")
        self.lines.append(f"erase {layer}")

    def label(self, text: str, layer: str, box: Box) -> None:
        """Place a label that is not a port, such as an inner net name."""
        self.labels.append((text, layer, box))

    def port(self, name: str, layer: str, box: Box) -> None:
        if any(existing.name == name for existing in self.ports):
            raise LayoutError(f"port {name} is placed twice in {self.name}")
        self.ports.append(Port(name, layer, box))

    def bbox(self) -> Box:
        boxes = [box for _, box in self.shapes] + [box for _, box in self.instances]
        if not boxes:
            raise LayoutError(f"cell {self.name} is empty")
        result = boxes[0]
        for box in boxes[1:]:
            result = result.union(box)
        return result

    def script(self, port_order: list[str] | None = None) -> str:
        """Return the Tcl that draws the cell in a fresh Magic session."""
        out = ["drc off"] + [f"gds read {path}" for path in self.reads] + [
            f"cellname rename (UNNAMED) {self.name}",
            f"load {self.name}",
        ]
        out += self.lines

        # labels and ports
        names = [p.name for p in self.ports]
        if port_order is not None:
            missing = set(port_order) ^ set(names)
            if missing:
                raise LayoutError(f"ports of {self.name} differ from the order given: {sorted(missing)}")
            ordered = sorted(self.ports, key=lambda p: port_order.index(p.name))
        else:
            ordered = self.ports
        for text, layer, box in self.labels:
            out.append(f"box {box.tcl()}")
            out.append(f"label {text} FreeSans 0.1 0 0 0 c {layer}")
        for index, port in enumerate(ordered, start=1):
            out.append(f"box {port.box.tcl()}")
            out.append(f"label {port.name} FreeSans 0.1 0 0 0 c {port.layer}")
            out.append(f"port make {index}")
            out.append("port class inout")
        return "\n".join(out) + "\n"
