# Floorplan of the pwll top cell

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

# Channel between neighbouring cells, for the top-level signal wires and the metal3 straps that
# join the cells' VDD and VSS: eight metal3 tracks at the 0.6 um pitch and the cells' own ring
# spacing. The boundary ring holds the pins and the outer VDD and VSS straps.
GAP_UM = 5.0
EDGE_UM = 3.0
LIMIT_UM2 = 60000.0
PLANNED_UM2 = 54000.0

# the plan's entries of the cells that the next lever works on, for the expected saving
ENTRIES_UM2 = {"mim_cramp": 11500.0, "pwm_core": 15000.0, "pd_logic": 6000.0}

PINS = ("VDD", "VSS", "REFCLK", "VREF", "OVERRIDE", "ICONST", "RAMP", "FB")
CELLS = ("comparator", "pwm_core", "ramp_trim", "ring_ptap_small", "mim_cramp", "pd_logic", "mim_cp", "pump",
         "biasgen")
# the ramp reset switches are single nfets in a ptap ring, the device of ring_ptap_small
SWITCHES = {"XMDI": ("RAMP_INT", "DISCH", "VSS"), "XMDC": ("RAMP", "CONVRST", "VSS")}
RAMP_WIRES = (("RAMP_INT", "XCORE", "IRAMP", "XCRAMP", "T1"), ("RAMP", "XCORE", "ICONV", "XCRAMP", "T2"))
SUPPLIES = ("VDD", "VSS")


class FloorplanError(Exception):
    """The floorplan cannot be drawn: a missing view, port or instance, or cells that overlap."""


@dataclass
class Footprint:
    cell: str
    width: float
    height: float
    ports: dict[str, tuple[float, float]]
    drawn: bool = True

    @property
    def area(self) -> float:
        return self.width * self.height


@dataclass
class Placed:
    instance: str
    footprint: Footprint
    x: float
    y: float
    orientation: str = "R0"
    under: str | None = None

    @property
    def box(self) -> tuple[float, float, float, float]:
        return self.x, self.y, self.x + self.footprint.width, self.y + self.footprint.height

    def port(self, name: str) -> tuple[float, float]:
        if name not in self.footprint.ports:
            raise FloorplanError(f"{self.instance} ({self.footprint.cell}) has no port {name}")
        px, py = self.footprint.ports[name]
        return self.x + px, self.y + py


@dataclass
class Plan:
    placed: list[Placed]
    box: tuple[float, float, float, float]
    nets: dict[str, list[tuple[str, str]]]
    pins: dict[str, tuple[str, float, float]] = field(default_factory=dict)

    @property
    def width(self) -> float:
        return self.box[2] - self.box[0]

    @property
    def height(self) -> float:
        return self.box[3] - self.box[1]

    @property
    def area(self) -> float:
        return self.width * self.height

    def by_instance(self, name: str) -> Placed:
        for placed in self.placed:
            if placed.instance == name:
                return placed
        raise FloorplanError(f"the floorplan places no instance {name}")


def subckt_ports(spice: Path, cell: str) -> list[str]:
    if not spice.is_file():
        raise FloorplanError(f"{spice}: no netlist of {cell}")
    for line in spice.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise FloorplanError(f"{spice}: no .subckt {cell} line")


def measure(cell: str, gds_dir: str | Path, spice_dir: str | Path) -> Footprint:
    """The cell's box from its GDS and the place of each port's first label, from the box's corner."""
    import klayout.db as db

    gds = Path(gds_dir) / f"{cell}.gds"
    if not gds.is_file():
        raise FloorplanError(f"{gds}: no layout of {cell}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise FloorplanError(f"{gds}: unreadable GDS ({error})") from None
    top = layout.cell(cell)
    if top is None:
        raise FloorplanError(f"{gds}: no cell named {cell}")
    box = top.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise FloorplanError(f"{gds}: cell {cell} holds no shapes")

    # read the labels of the top cell
    labels: dict[str, tuple[float, float]] = {}
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each(db.Shapes.STexts):
            text = shape.dtext
            point = (round(text.x - box.left, 3), round(text.y - box.bottom, 3))
            labels[text.string] = min(labels.get(text.string, point), point)

    # keep the ports
    ports = {}
    for port in subckt_ports(Path(spice_dir) / f"{cell}.spice", cell):
        if port not in labels:
            raise FloorplanError(f"{gds}: port {port} of {cell} has no label")
        ports[port] = labels[port]
    return Footprint(cell, round(box.width(), 3), round(box.height(), 3), ports)


ORIENTATIONS = ("R0", "R90", "R180", "R270", "M0", "M45", "M90", "M135")
TURNS = {"R0": "none", "R90": "quarter turn", "R180": "half turn", "R270": "three quarters", "M0": "upside down",
         "M90": "mirrored"}


def _trans(orientation: str):
    import klayout.db as db

    if orientation not in ORIENTATIONS:
        raise FloorplanError(f"orientation {orientation!r} is none of {', '.join(ORIENTATIONS)}")
    return db.DTrans(getattr(db.DTrans, orientation))


def oriented(footprint: Footprint, orientation: str) -> Footprint:
    """The footprint turned or mirrored as a KLayout transformation code (R0, R90, R270, M90, ...)."""
    import klayout.db as db

    trans = _trans(orientation)
    box = trans * db.DBox(0, 0, footprint.width, footprint.height)
    ports = {}
    for name, (x, y) in footprint.ports.items():
        point = trans * db.DPoint(x, y)
        ports[name] = (round(point.x - box.left, 3), round(point.y - box.bottom, 3))
    return Footprint(footprint.cell, round(box.width(), 3), round(box.height(), 3), ports, footprint.drawn)


def scaled(footprint: Footprint, area_um2: float) -> Footprint:
    """A stand-in of the same aspect ratio at the given area, its ports moved with it."""
    if area_um2 <= 0:
        raise FloorplanError(f"{footprint.cell}: an area of {area_um2} um2 cannot be drawn")
    factor = (area_um2 / footprint.area) ** 0.5
    ports = {name: (x * factor, y * factor) for name, (x, y) in footprint.ports.items()}
    return Footprint(footprint.cell, footprint.width * factor, footprint.height * factor, ports, drawn=False)


def squared(footprint: Footprint) -> Footprint:
    """A square stand-in of the same area, its ports moved with its sides."""
    side = footprint.area ** 0.5
    ports = {name: (x * side / footprint.width, y * side / footprint.height)
             for name, (x, y) in footprint.ports.items()}
    return Footprint(footprint.cell, side, side, ports, drawn=False)


def top_nets(spice_dir: str | Path) -> dict[str, dict[str, str]]:
    """Port-to-net maps of the pwll instances that the floorplan places, by instance."""
    spice = Path(spice_dir) / "pwll.spice"
    lines = spice.read_text().splitlines() if spice.is_file() else []
    if not lines:
        raise FloorplanError(f"{spice}: no netlist of pwll")
    ports_of = {cell: subckt_ports(Path(spice_dir) / f"{cell}.spice", cell)
                for cell in ("biasgen", "pwm_core", "comparator", "pd_logic", "pump", "mim_cramp", "mim_cp",
                             "ramp_trim")}
    inside = False
    maps: dict[str, dict[str, str]] = {}
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == "pwll"
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and words[0].upper().startswith("X") and words[-1] in ports_of:
            cell = words[-1]
            if len(words) - 2 != len(ports_of[cell]):
                raise FloorplanError(f"{spice}: {words[0]} gives {len(words) - 2} nets to the "
                                     f"{len(ports_of[cell])} ports of {cell}")
            maps[words[0]] = dict(zip(ports_of[cell], words[1:-1]))
    for instance, terminals in SWITCHES.items():
        maps[instance] = dict(zip(("D", "G", "S"), terminals))
    missing = {"XBIAS", "XCORE", "XCMP", "XPD", "XPUMP", "XCRAMP", "XCP", "XTRIM"} - set(maps)
    if missing:
        raise FloorplanError(f"{spice}: pwll places none of {', '.join(sorted(missing))}")
    return maps


def arrange(footprints: dict[str, Footprint], maps: dict[str, dict[str, str]]) -> Plan:
    """Of the plans with pwm_core upside down or turned, both with the mirror row on top, and
    mim_cramp as drawn or turned a quarter, the smallest, and of two as large the one with the
    shorter ramp wires."""
    plans = [_arrange(footprints, maps, turn, array) for turn in ("M0", "R180") for array in ("R90", "R0")]
    return min(plans, key=lambda plan: (round(plan.area, 3), max(length for _, length in ramp_wires(plan))))


def _arrange(footprints: dict[str, Footprint], maps: dict[str, dict[str, str]], turn: str,
             array: str = "R90") -> Plan:
    """Two rows. Below: pwm_core with its mirror row on top, and pd_logic. Above, from the left:
    the comparator, mim_cramp over the mirror row, and mim_cp over the pump and the bias
    generator, above pd_logic. The reset switches
    and the trim stand under the comparator and under mim_cp, beside the array's lower corners."""
    missing = [cell for cell in CELLS if cell not in footprints]
    if missing:
        raise FloorplanError(f"no footprint of {', '.join(missing)}")
    core = Placed("XCORE", oriented(footprints["pwm_core"], turn), 0, 0, turn)
    pd = Placed("XPD", footprints["pd_logic"], 0, 0)
    comparator = Placed("XCMP", footprints["comparator"], 0, 0)
    cramp = Placed("XCRAMP", oriented(footprints["mim_cramp"], array), 0, 0, array)
    trim = Placed("XTRIM", footprints["ramp_trim"], 0, 0)
    internal, converter = (Placed(name, footprints["ring_ptap_small"], 0, 0) for name in SWITCHES)
    cp = Placed("XCP", footprints["mim_cp"], 0, 0)
    pump = Placed("XPUMP", footprints["pump"], 0, 0, under="XCP")
    bias = Placed("XBIAS", footprints["biasgen"], 0, 0, under="XCP")
    if max(pump.footprint.width, bias.footprint.width) > cp.footprint.width or \
            pump.footprint.height + bias.footprint.height > cp.footprint.height:
        raise FloorplanError(f"the pump ({pump.footprint.width:.1f} x {pump.footprint.height:.1f} um) and "
                             f"biasgen ({bias.footprint.width:.1f} x {bias.footprint.height:.1f} um) do not fit "
                             f"under mim_cp ({cp.footprint.width:.1f} x {cp.footprint.height:.1f} um)")

    # the lower row
    core.x, core.y = 0.0, 0.0
    pd.x, pd.y = core.footprint.width + GAP_UM, 0.0

    # the upper row, the small parts under its shorter cells
    upper = max(core.footprint.height, pd.footprint.height) + GAP_UM
    strip = max(part.footprint.height for part in (trim, internal, converter)) + GAP_UM
    comparator.x, comparator.y = 0.0, upper + strip
    cramp.x, cramp.y = comparator.footprint.width + GAP_UM, upper
    cp.x, cp.y = cramp.x + cramp.footprint.width + GAP_UM, upper + strip
    internal.x = cramp.x - GAP_UM - internal.footprint.width
    trim.x = internal.x - GAP_UM - trim.footprint.width
    converter.x = cp.x
    for part in (internal, trim, converter):
        part.y = upper
    pump.x, pump.y = cp.x, cp.y + cp.footprint.height - pump.footprint.height
    bias.x, bias.y = cp.x, cp.y
    placed = [core, pd, internal, converter, trim, cramp, comparator, cp, pump, bias]

    # the boundary with its pin ring
    left = min(part.box[0] for part in placed) - EDGE_UM
    bottom = min(part.box[1] for part in placed) - EDGE_UM
    right = max(part.box[2] for part in placed) + EDGE_UM
    top = max(part.box[3] for part in placed) + EDGE_UM
    for part in placed:
        part.x -= left
        part.y -= bottom
    plan = Plan(placed, (0.0, 0.0, right - left, top - bottom), {})
    _check_overlaps(plan)

    # the nets and the pins at the nearest edge
    for instance, ports in maps.items():
        for port, net in ports.items():
            plan.nets.setdefault(net, []).append((instance, port))
    for pin in PINS:
        if pin not in plan.nets:
            raise FloorplanError(f"pin {pin} reaches no placed cell")
        plan.pins[pin] = _pin(plan, pin)
    return plan


def _check_overlaps(plan: Plan) -> None:
    for index, first in enumerate(plan.placed):
        for second in plan.placed[index + 1:]:
            if first.under == second.instance or second.under == first.instance:
                continue
            a, b = first.box, second.box
            if a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]:
                raise FloorplanError(f"{first.instance} and {second.instance} overlap")


def _pin(plan: Plan, pin: str) -> tuple[str, float, float]:
    # the pin sits on the edge nearest the centre of its ports
    points = [plan.by_instance(instance).port(port) for instance, port in plan.nets[pin]]
    x = sum(point[0] for point in points) / len(points)
    y = sum(point[1] for point in points) / len(points)
    sides = {"left": x, "right": plan.width - x, "bottom": y, "top": plan.height - y}
    side = min(sides, key=lambda name: (sides[name], name))
    if side in ("left", "right"):
        return side, (0.0 if side == "left" else plan.width), y
    return side, x, (0.0 if side == "bottom" else plan.height)


def wire_length(plan: Plan, net: str) -> float:
    """Half the perimeter of the box round the net's ports and pin."""
    points = [plan.by_instance(instance).port(port) for instance, port in plan.nets.get(net, [])]
    if net in plan.pins:
        points.append(plan.pins[net][1:])
    if len(points) < 2:
        raise FloorplanError(f"net {net} has {len(points)} terminal; it spans nothing")
    xs, ys = [point[0] for point in points], [point[1] for point in points]
    return (max(xs) - min(xs)) + (max(ys) - min(ys))


def ramp_wires(plan: Plan) -> list[tuple[str, float]]:
    """Length of each mirror output's wire to its Cramp group, along x and then y."""
    wires = []
    for net, source, source_port, sink, sink_port in RAMP_WIRES:
        (x1, y1), (x2, y2) = plan.by_instance(source).port(source_port), plan.by_instance(sink).port(sink_port)
        wires.append((net, abs(x2 - x1) + abs(y2 - y1)))
    return wires


def footprints(gds_dir: str | Path, spice_dir: str | Path) -> dict[str, Footprint]:
    return {cell: measure(cell, gds_dir, spice_dir) for cell in CELLS}


def with_entries(measured: dict[str, Footprint]) -> dict[str, Footprint]:
    """The measured footprints with each cell over its entry scaled down to it."""
    return {cell: (scaled(footprint, ENTRIES_UM2[cell]) if footprint.area > ENTRIES_UM2.get(cell, float("inf"))
                   else footprint)
            for cell, footprint in measured.items()}


def levers(measured: dict[str, Footprint], maps: dict[str, dict[str, str]]) -> list[tuple[str, float, float, float]]:
    """For each cell over its entry: its area, its entry, and the floorplan with it alone at its
    entry; and the floorplan with mim_cramp square at its own area."""
    rows = []
    for cell, entry in ENTRIES_UM2.items():
        if measured[cell].area > entry:
            alone = dict(measured, **{cell: scaled(measured[cell], entry)})
            rows.append((cell, measured[cell].area, entry, arrange(alone, maps).area))
    square = dict(measured, mim_cramp=squared(measured["mim_cramp"]))
    rows.append(("mim_cramp square", measured["mim_cramp"].area, measured["mim_cramp"].area,
                 arrange(square, maps).area))
    every = with_entries(square)
    rows.append(("all of these", sum(measured[cell].area for cell in every if not every[cell].drawn),
                 sum(every[cell].area for cell in every if not every[cell].drawn), arrange(every, maps).area))
    return rows


def report(plan: Plan, entries: Plan, source: str, over: list[tuple[str, float, float, float]] = ()) -> str:
    """The floorplan's tables as reStructuredText."""
    lines = [f".. Generated by python -m terramp.floorplan (make plots) from {source}; do not edit.", ""]
    rule = "=========== =================== ================= ============================== " + "=" * 32
    lines += [rule, f"{'Instance':<11} {'Cell':<19} {'Turn':<17} {'Box and corner (um)':<30} Ports", rule]
    for part in plan.placed:
        turn = TURNS.get(part.orientation, part.orientation)
        if part.under:
            turn += f", under {part.under}"
        box = f"{part.footprint.width:.1f} x {part.footprint.height:.1f} at {part.x:.1f}, {part.y:.1f}"
        ports = ", ".join(name for name in part.footprint.ports if name not in SUPPLIES) or "none"
        first = True
        while ports or first:
            chunk, ports = _take(ports, 32)
            lines.append(f"{(part.instance if first else ''):<11} {(part.footprint.cell if first else ''):<19} "
                         f"{(turn if first else ''):<17} {(box if first else ''):<30} {chunk}")
            first = False
    lines += [rule, ""]

    # ramp wires and pins
    lines += ["============ ============ ============ ==========================================",
              "Ramp wire    Direct (um)  Routed (um)  Layers",
              "============ ============ ============ =========================================="]
    wires = ramp_wires(plan)
    routed = max(length for _, length in wires)
    for net, length in wires:
        lines.append(f"{net:<12} {length:>12.1f} {routed:>12.1f} metal4 from the mirror output to the group")
    lines += ["============ ============ ============ ==========================================", ""]
    lines += ["========== ======= ==================== ============",
              "Pin        Edge    Place (um)           Wire (um)",
              "========== ======= ==================== ============"]
    for pin, (side, x, y) in plan.pins.items():
        length = wire_length(plan, pin) if pin not in SUPPLIES else float("nan")
        wire = f"{length:.1f}" if pin not in SUPPLIES else "ring"
        lines.append(f"{pin:<10} {side:<7} {f'{x:.1f}, {y:.1f}':<20} {wire:>12}")
    lines += ["========== ======= ==================== ============", ""]

    # totals
    cells = sum(part.footprint.area for part in plan.placed if not part.under)
    lines += ["=============================================== ============ ============",
              "Floorplan                                       Box (um)     Area (um2)",
              "=============================================== ============ ============",
              f"{'cells as drawn':<47} {f'{plan.width:.1f} x {plan.height:.1f}':>12} {plan.area:>12,.0f}",
              f"{'cells at their entries where over':<47} {f'{entries.width:.1f} x {entries.height:.1f}':>12} "
              f"{entries.area:>12,.0f}",
              f"{'cells as drawn, their boxes alone':<47} {'':>12} {cells:>12,.0f}",
              "=============================================== ============ ============", ""]

    # the saving of each cell brought to its entry
    if over:
        rule = "================ ============ ============ ============== ============"
        lines += [rule, "Lever            Drawn (um2)  Entry (um2)  Plan with it   Saving (um2)",
                  "                                           alone (um2)", rule]
        for cell, area, entry, alone in over:
            lines.append(f"{cell:<16} {area:>12,.0f} {entry:>12,.0f} {alone:>14,.0f} {plan.area - alone:>12,.0f}")
        lines += [rule, ""]
    return "\n".join(lines)


def _take(text: str, width: int) -> tuple[str, str]:
    if len(text) <= width:
        return text, ""
    cut = text.rfind(", ", 0, width)
    cut = cut if cut > 0 else width
    return text[:cut + 1], text[cut + 2:]


def sketch(plan: Plan, gds_dir: str | Path, out: str | Path) -> Path:
    """A GDS of the floorplan that places each drawn cell as laid out and outlines every box."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    options = db.LoadLayoutOptions()
    options.cell_conflict_resolution = db.LoadLayoutOptions.CellConflictResolution.SkipNewCell
    top = layout.create_cell("pwll_floorplan")
    outline = layout.layer(235, 4)
    for part in plan.placed:
        box = db.DBox(*part.box)
        top.shapes(outline).insert(db.DPath([box.p1, db.DPoint(box.left, box.top), box.p2,
                                            db.DPoint(box.right, box.bottom), box.p1], 0.5))
        if not part.footprint.drawn:
            continue
        layout.read(str(Path(gds_dir) / f"{part.footprint.cell}.gds"), options)
        child = layout.cell(part.footprint.cell)
        source = child.dbbox()
        trans = _trans(part.orientation)
        turned = trans * source
        offset = db.DVector(part.x - turned.left, part.y - turned.bottom)
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(offset) * trans))
    boundary = db.DBox(*plan.box)
    top.shapes(outline).insert(db.DPath([boundary.p1, db.DPoint(boundary.left, boundary.top), boundary.p2,
                                         db.DPoint(boundary.right, boundary.bottom), boundary.p1], 1.0))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out), db.SaveLayoutOptions())
    return out


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m terramp.floorplan",
                                     description="floorplan the pwll top cell from its cells' measured boxes")
    parser.add_argument("--gds", default="build/gds", help="folder that holds CELL.gds")
    parser.add_argument("--spice", default="build/spice", help="folder that holds CELL.spice and pwll.spice")
    parser.add_argument("--out", default="doc", help="folder for floorplan.rst and floorplan.png")
    args = parser.parse_args(argv)

    # measure and place
    try:
        measured = footprints(args.gds, args.spice)
        maps = top_nets(args.spice)
        plan = arrange(measured, maps)
        entries = arrange(with_entries(measured), maps)
        text = report(plan, entries, f"{args.gds} and {args.spice}", levers(measured, maps))
    except FloorplanError as error:
        print(f"floorplan: {error}", file=sys.stderr, flush=True)
        return 1
    for part in plan.placed:
        print(f"{part.instance}: {part.footprint.cell} {part.footprint.width:.1f} x {part.footprint.height:.1f} um "
              f"at {part.x:.1f}, {part.y:.1f}", flush=True)
    print(f"pwll floorplan: {plan.width:.1f} x {plan.height:.1f} um, {plan.area:,.0f} um2 as drawn, "
          f"{entries.area:,.0f} um2 with every cell at its entry (planned {PLANNED_UM2:,.0f} um2)", flush=True)

    # write the tables and the sketch
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "floorplan.rst").write_text(text)
    gds = sketch(plan, args.gds, Path(args.gds) / "pwll_floorplan.gds")
    from . import plots
    try:
        result = plots.plot(gds, "pwll_floorplan", out / "floorplan.png", layer_properties=plots.kit_layer_properties())
    except plots.PlotError as error:
        print(f"floorplan: {error}", file=sys.stderr, flush=True)
        return 1
    print(f"sketch drawn to {result.png} ({result.bytes} bytes)", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
