# Block cells from netlisted schematics

from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

from .. import netlist as schematic
from ..layout import mos
from ..layout import ring as guard
from ..layout import rules as r
from ..layout.tcl import Box, Cell, LayoutError, Port, snap
from ..primitives import mimarray

MARGIN = 1000
ITEM_GAP = 2000
WELL_GAP = 5000
STUB = 260
# metal past a via1 on both sides of one axis, as via.5a and m2.5 want
VIA_END = 30
PIN_PITCH = 400
TRACK = 300
TRACK_PITCH = 600
CHANNEL_GAP = 1200
COLUMN_PITCH = 600
# a column in the gap between two items of a row keeps this far from either
GAP_LANE_MARGIN = 500
# Fingers are kept to 10 um, so that a wide device does not set the height of its whole row.
FINGER_W_MAX = 10000
# The nwell ring of a deep n-well reaches 0.4 um past it and 1.03 um inside it.
DNW_OUT = 400
DNW_IN = 1030


@dataclass
class Group:
    """MOS devices on one bulk net in one tap ring, in schematic order unless devices names them;
    isolated puts the ring in a p-well over deep n-well, whose n-well ring goes to well_net, and
    raised draws the ring against the top of a taller row, so that its gates reach the upper
    channel by short stubs."""

    ring: str
    bulk: str
    isolated: bool = False
    well_net: str = "VDD"
    devices: list[str] | None = None
    raised: bool = False

    def members(self, sheet: schematic.Netlist) -> list[str]:
        if self.devices is not None:
            return self.devices
        kind = "pfet" if self.ring == "ntap" else "nfet"
        return [device.name for device in sheet.devices
                if device.kind == kind and device.terminals["B"] == self.bulk]


@dataclass
class Gates:
    """Gate and tap cells of the schematic abutted in one row, in the order given: a tap at each
    end, and no run of gates between two taps longer than TAP_RUN unless it is one cell."""

    names: list[str]

    def members(self, sheet: schematic.Netlist) -> list[str]:
        return list(self.names)


# gate cells between two taps, so that no transistor lies more than about 7 um from a tap
TAP_RUN = 14000


@dataclass
class Pin:
    net: str
    x: int
    y: int
    side: str


@dataclass
class Placed:
    """A placed item: solid when no column may cross it, and keepout for the x ranges of a row of
    gates whose cells hold metal2 of their own."""

    box: Box
    pins: list[Pin] = field(default_factory=list)
    solid: bool = False
    tall: bool = False
    metal3: bool = False
    # x ranges with metal2 of their own, which a column must not cross
    keepout: list[tuple[int, int]] = field(default_factory=list)


@dataclass
class Block:
    """A block cell drawn from its netlisted schematic: groups of single devices in tap rings and
    subcell instances in rows, the first row lowest, each left to right. Each row is wired in a
    channel above it (gates) and one below it (sources, drains and bulks), and nets that reach
    more than one channel are joined by columns right of the rows, or with beside by columns among
    their own pins where the rows leave room. Subcell instances in edge stand right of the
    columns, as tall as they are, on the first row's base and wired in its lower channel, or, with
    their ports on top (orientation "v", upside down), level with the last row's top and wired in
    its upper channel. An instance with orientation "h" is mirrored left to right, its side ports
    climbing a staircase on its right. The nets in left run their tracks to the cell's left edge.
    A MiM in tall stands in its row from the foot of the row's lower channel up, its bottom plate
    wired in that channel and its top plate in the upper one. It does not set the row's height,
    and the rows above run under its plate, so none of them may hold metal3 there."""

    name: str
    rows: list[list]
    netlist_dir: str = "build/spice"
    gds_dir: str = "build/gds"
    generators: dict = field(default_factory=dict)
    near: tuple[str, ...] = ()
    ports_up: bool = False
    columns_in_gaps: bool = False
    edge: list[str] = field(default_factory=list)
    left: tuple[str, ...] = ()
    beside: bool = False
    orientation: dict[str, str] = field(default_factory=dict)
    tall: tuple[str, ...] = ()

    checks = ()

    def read(self) -> schematic.Netlist:
        from .gates import GATES, TAP
        return schematic.read(Path(self.netlist_dir) / f"{self.name}.spice",
                              cells=set(self.generators) | set(GATES) | {TAP})

    def ports(self) -> list[str]:
        return list(self.read().ports)

    def validate(self) -> schematic.Netlist:
        sheet = self.read()
        devices = {device.name: device for device in sheet.devices}
        instances = {instance.name: instance for instance in sheet.instances}
        for item in self.edge:
            if item not in instances:
                raise LayoutError(f"{self.name}: cannot place {item} in the edge column, which holds subcell "
                                  "instances only")
        named = []
        for item in self.items():
            named += item.members(sheet) if isinstance(item, (Group, Gates)) else [item]
        for name in named:
            if name not in devices and name not in instances:
                raise LayoutError(f"{self.name}: the rows place {name}, which the schematic does not hold")
        left = [name for name in list(devices) + list(instances) if name not in named]
        if left:
            raise LayoutError(f"{self.name}: the rows do not place {', '.join(left)}")
        if len(set(named)) != len(named):
            raise LayoutError(f"{self.name}: the rows place a device twice")
        for item in self.items():
            if isinstance(item, Group):
                for name in item.members(sheet):
                    device = devices.get(name)
                    if device is None or device.kind not in ("nfet", "pfet"):
                        raise LayoutError(f"{self.name}: cannot place {name} in a tap ring of MOS devices")
                    if (device.kind == "pfet") != (item.ring == "ntap"):
                        raise LayoutError(f"{self.name}: cannot place {device.kind} {name} in a {item.ring} ring")
                    if device.terminals["B"] != item.bulk:
                        raise LayoutError(f"{self.name}: cannot place {name}, whose bulk is "
                                          f"{device.terminals['B']}, in the {item.bulk} ring")
                    fingers_of(device)
            elif isinstance(item, Gates):
                from .gates import GATES, TAP
                for name in item.names:
                    if name not in instances or instances[name].cell not in GATES + (TAP,):
                        raise LayoutError(f"{self.name}: {name} is no gate or tap cell of the schematic")
                ends = [instances[item.names[0]].cell, instances[item.names[-1]].cell]
                if ends != [TAP, TAP]:
                    raise LayoutError(f"{self.name}: a row of gates starts and ends with a tap cell")
            elif item in devices and devices[item].kind != "mim":
                raise LayoutError(f"{self.name}: cannot place {item} ({devices[item].model}) outside a tap ring")
        for name, turn in self.orientation.items():
            if name not in instances or turn not in ("h", "v", "90"):
                raise LayoutError(f"{self.name}: cannot draw {name} turned '{turn}'; only instances turn, by h, v or 90")
        for net in self.left:
            if net not in sheet.ports:
                raise LayoutError(f"{self.name}: cannot take {net} to the left edge, it is no port")
        for name in self.tall:
            if name not in devices or devices[name].kind != "mim" or name in self.edge:
                raise LayoutError(f"{self.name}: cannot draw {name} tall; only a MiM of a row stands over the rows above")
        return sheet

    def items(self) -> list:
        return [item for row in self.rows for item in row] + list(self.edge)

    def subcircuit(self):
        return None

    def layout(self) -> Cell:
        return self.draw()[0]

    def draw(self) -> tuple[Cell, Box]:
        """The cell and the box of its rows with their channels and columns, the edge column left out."""
        sheet = self.validate()
        devices = {device.name: device for device in sheet.devices}
        instances = {instance.name: instance for instance in sheet.instances}

        labels = []

        def draw_row(cell: Cell, row: list, y: int, x: int = 0, sizes: list[Placed] = (),
                     floor: int | None = None) -> list[Placed]:
            placed = []
            for index, item in enumerate(row):
                if isinstance(item, Group):
                    lift = 0
                    if item.raised and sizes:
                        lift = max(part.box.y1 for part in sizes) - sizes[index].box.y1
                    part = draw_group(cell, item, [devices[name] for name in item.members(sheet)], x, y + lift)
                elif isinstance(item, Gates):
                    part = self.place_gates(cell, [instances[name] for name in item.names], x, y, labels)
                elif item in devices and item in self.tall:
                    part = draw_mim(cell, devices[item], x, y if floor is None else floor, upper=True)
                    part.tall = True
                elif item in devices:
                    part = draw_mim(cell, devices[item], x, y)
                else:
                    part = self.place_instance(cell, instances[item], x, y)
                placed.append(part)
                following = row[index + 1] if index + 1 < len(row) else None
                deep = [one for one in (item, following) if isinstance(one, Group) and one.isolated]
                x = part.box.x1 + (WELL_GAP if deep else ITEM_GAP)
            return placed

        # draw each row once at y = 0 to size its channels, then in place
        trial = [draw_row(Cell(self.name), row, 0) for row in self.rows]
        side = draw_row(Cell(self.name), self.edge, 0)
        plan = Channels(trial, list(sheet.ports), self.near, side, self.left, self.beside, self.ports_up,
                        self.columns_in_gaps)
        cell = Cell(self.name)
        labels.clear()
        placed = [draw_row(cell, row, plan.base[index], sizes=trial[index], floor=plan.floor[index])
                  for index, row in enumerate(self.rows)]
        side = draw_row(cell, self.edge, plan.edge_y, plan.edge_x) if self.edge else []
        self.clear_above(placed)
        plan.route(cell, placed, side)

        # name the inner nets of gate cells where a channel cannot reach them
        for text, x, y in labels:
            cell.label(text, "metal2", Box(x - 130, y - 130, x + 130, y + 130))
        return cell, Box(cell.bbox().x0, plan.bottom, plan.rows_right, plan.top)

    def clear_above(self, rows: list[list[Placed]]) -> None:
        """Refuse metal3 of a later row under a tall MiM, which would touch its bottom plate."""
        for index, row in enumerate(rows):
            for part in row:
                if not part.tall:
                    continue
                for later in rows[index + 1:]:
                    for other in later:
                        box = other.box
                        if other.metal3 and box.x0 < part.box.x1 and part.box.x0 < box.x1 and box.y0 < part.box.y1:
                            raise LayoutError(f"{self.name}: a tall MiM at {part.box} would lie on the metal3 of "
                                              f"an item at {box}")

    def place_gates(self, cell: Cell, chosen: list, x: int, y: int, labels: list) -> Placed:
        """Abut the gate and tap cells from x, in the order given."""
        from . import gates
        cursor, run, pins, keepout = x, 0, [], []
        for instance in chosen:
            maker = gates.TapCell(self.netlist_dir, self.gds_dir) if instance.cell == gates.TAP else \
                gates.GateCell(instance.cell, self.netlist_dir, self.gds_dir)
            drawn = maker.drawn()
            if instance.cell == gates.TAP:
                run = 0
            elif run and run + drawn.width > TAP_RUN:
                raise LayoutError(f"{self.name}: {instance.name} would end a run of gates {run + drawn.width} nm "
                                  f"long, past the {TAP_RUN} nm between taps")
            else:
                run += drawn.width
            cell.place(instance.cell, str(Path(self.gds_dir, f"{instance.cell}.gds").resolve()), cursor, y,
                       Box(0, 0, drawn.width, gates.HEIGHT))
            nets = dict(zip(maker.ports(), instance.nets))
            for pin in drawn.pins:
                via(cell, cursor + pin.x, y + pin.y)
                pins.append(Pin(nets[pin.net], cursor + pin.x, y + pin.y, pin.side))
            labels.extend((f"{instance.name}.{net}", cursor + at[0], y + at[1]) for net, at in sorted(drawn.inner.items()))
            if any(layer == "m2" for layer, _ in drawn.cell.shapes):
                keepout.append((cursor, cursor + drawn.width))
            cursor += drawn.width
        return Placed(Box(x, y, cursor, y + gates.HEIGHT), pins, keepout=keepout)

    def place_instance(self, cell: Cell, instance: schematic.Instance, x: int, y: int) -> Placed:
        generator = self.generators[instance.cell]
        sub = generator.layout()
        names = generator.ports()
        if len(names) != len(instance.nets):
            raise LayoutError(f"{self.name}: {instance.name} has {len(instance.nets)} nets, "
                              f"{instance.cell} has {len(names)} ports")
        nets = dict(zip(names, instance.nets))
        turn = self.orientation.get(instance.name, "")
        bbox = flipped(sub.bbox(), turn)
        ports = [Port(port.name, port.layer, flipped(port.box, turn)) for port in sub.ports]
        edge = [port for port in ports if port.layer == "metal2"
                and (port.box.x1 >= bbox.x1 - 100 if turn == "h" else port.box.x0 <= bbox.x0 + 100)]
        left = [] if turn == "h" else edge
        right = edge if turn == "h" else []
        origin_x = x + len(left) * COLUMN_PITCH + MARGIN - bbox.x0
        origin_y = y - bbox.y0
        cell.place(instance.cell, str(Path(self.gds_dir, f"{instance.cell}.gds").resolve()), origin_x, origin_y, bbox,
                   turn)
        box = Box(x, y, origin_x + bbox.x1 + (len(right) * COLUMN_PITCH + STUB // 2 if right else 0), origin_y + bbox.y1)
        part = Placed(box, solid=True, metal3=any(layer in ("m3", "via2", "mimcap") for layer, _ in sub.shapes))

        # ports on the left climb a staircase, the highest nearest the instance
        left.sort(key=lambda port: -port.box.y1)
        for index, port in enumerate(left):
            column = origin_x + bbox.x0 - (index + 1) * COLUMN_PITCH
            middle = origin_y + (port.box.y0 + port.box.y1) // 2
            cell.wire(nets[port.name], "m2", Box(column - STUB // 2, middle - STUB // 2, origin_x + port.box.x0 + STUB,
                                                 middle + STUB // 2))
            part.pins.append(Pin(nets[port.name], column, middle, "top"))

        # and on the right of a mirrored instance
        right.sort(key=lambda port: -port.box.y1)
        for index, port in enumerate(right):
            column = origin_x + bbox.x1 + (index + 1) * COLUMN_PITCH
            middle = origin_y + (port.box.y0 + port.box.y1) // 2
            cell.wire(nets[port.name], "m2", Box(origin_x + port.box.x1 - STUB, middle - STUB // 2, column + STUB // 2,
                                                 middle + STUB // 2))
            part.pins.append(Pin(nets[port.name], column, middle, "top"))
        for port in ports:
            if port in edge:
                continue
            centre = origin_x + snap((port.box.x0 + port.box.x1) / 2)
            if port.layer == "metal1":
                # A turned subcell's metal2 pads run along the row below its metal1 ports, so
                # their stubs leave upwards.
                middle = origin_y + (port.box.y0 + port.box.y1) // 2
                via(cell, centre, middle)
                part.pins.append(Pin(nets[port.name], centre, middle, "top" if turn in ("v", "90") else "bottom"))
            elif port.box.y0 <= bbox.y0 + 100:
                part.pins.append(Pin(nets[port.name], centre, origin_y + port.box.y0 + STUB // 2, "bottom"))
            elif port.box.y1 >= bbox.y1 - 100:
                part.pins.append(Pin(nets[port.name], centre, origin_y + port.box.y1 - STUB // 2, "top"))
            else:
                raise LayoutError(f"{self.name}: port {port.name} of {instance.cell} is not at an edge it can leave by")
        return part


def flipped(box: Box, turn: str) -> Box:
    """A box of a subcell drawn mirrored left to right (h), upside down (v) or turned a quarter
    clockwise (90) about its origin."""
    if turn == "h":
        return Box(-box.x1, box.y0, -box.x0, box.y1)
    if turn == "v":
        return Box(box.x0, -box.y1, box.x1, -box.y0)
    if turn == "90":
        return quarter(box)
    return box


def quarter(box: Box) -> Box:
    """A box turned a quarter clockwise about the origin."""
    return Box(box.y0, -box.x1, box.y1, -box.x0)


def fingers_of(device: schematic.Device) -> tuple[int, int, int]:
    """Finger count, finger width and length in nm of a single MOS device."""
    kind = r.mosfet(device.model.removeprefix("sky130_fd_pr__"))
    w, l = snap(device.w_um * 1000), snap(device.l_um * 1000)
    count = max(device.fingers, math.ceil(w / FINGER_W_MAX))
    while w % (count * 5):
        count += 1
    kind.check_size(w // count, l, device.name)
    return count, w // count, l


def via(cell: Cell, x: int, y: int, net: str | None = None) -> None:
    """A via1 with metal1 past it above and below; the wire it lands on gives the pad its area."""
    half = r.VIA1 // 2
    pad = Box(x - half, y - half - VIA_END, x + half, y + half + VIA_END)
    cut = Box(x - half, y - half, x + half, y + half)
    if net is None:
        cell.paint("m1", pad)
        cell.paint("via1", cut)
    else:
        cell.wire(net, "m1", pad)
        cell.wire(net, "via1", cut)


def draw_group(cell: Cell, group: Group, devices: list, x: int, y: int) -> Placed:
    """Fingers in one row inside a tap ring whose lower-left outer corner sits at (x, y), or for
    an isolated group the corner of its n-well ring."""
    offset = 0
    if group.isolated:
        offset = DNW_OUT + DNW_IN + MARGIN + 180
    base = y + offset + guard.WIDTH + MARGIN + r.POLY_ENDCAP
    cursor = x + offset + guard.WIDTH + MARGIN + r.DIFF_EXTENSION
    pins = []
    top = base
    for device in devices:
        count, w, l = fingers_of(device)
        kind = r.mosfet(device.model.removeprefix("sky130_fd_pr__"))
        terminals = device.terminals
        for index in range(count):
            finger = mos.draw(cell, kind, cursor, base, w, l)
            left, right = (terminals["S"], terminals["D"]) if index % 2 == 0 else (terminals["D"], terminals["S"])
            for strap, net in ((finger.left, left), (finger.right, right)):
                centre = snap((strap.x0 + strap.x1) / 2)
                low = strap.y0 + VIA_END + r.VIA1 // 2
                via(cell, centre, low)
                pins.append(Pin(net, centre, low, "bottom"))
            centre = snap((finger.gate.x0 + finger.gate.x1) / 2)
            middle = (finger.gate.y0 + finger.gate.y1) // 2
            reach = r.VIA1 // 2 + VIA_END
            via(cell, centre, middle)
            pins.append(Pin(terminals["G"], centre, middle, "top"))
            top = max(top, finger.gate.y1, middle + reach)
            cursor += mos.pitch(l)
    inner = Box(x + offset + guard.WIDTH, y + offset + guard.WIDTH, cursor - mos.pitch(l) + l + r.DIFF_EXTENSION + MARGIN,
                top + MARGIN)
    ring = guard.draw(cell, group.ring, inner)
    bulk = {device.terminals["B"] for device in devices}
    if len(bulk) != 1:
        raise LayoutError(f"the devices {', '.join(d.name for d in devices)} share a ring but not a bulk net")
    corner = ring.outer.x0 + guard.WIDTH // 2
    middle = ring.outer.y0 + guard.WIDTH // 2
    via(cell, corner, middle)
    pins.append(Pin(bulk.pop(), corner, middle, "bottom"))
    outer = ring.outer
    if group.isolated:
        # deep n-well under the p-well, with its n-well ring and taps
        deep = ring.outer.grow(MARGIN + 180 + DNW_IN)
        cell.paint("dnwell", deep)
        hole = deep.grow(-DNW_IN)
        for side in guard.loop(deep.grow(DNW_OUT), hole):
            cell.paint("nwell", side)
        well = guard.draw(cell, "ntap", hole.grow(180), well=False)
        corner = well.outer.x0 + guard.WIDTH // 2
        middle = well.outer.y0 + guard.WIDTH // 2
        via(cell, corner, middle)
        pins.append(Pin(group.well_net, corner, middle, "bottom"))
        outer = deep.grow(DNW_OUT)
    return Placed(outer, pins)


def draw_mim(cell: Cell, device: schematic.Device, x: int, y: int, upper: bool = False) -> Placed:
    """One cap_mim_m3_1: the bottom plate (C1) leaves through a via2 at its corner, the top plate
    (C0) on metal4 to an island beside the plate, both down to metal2, the top plate's pin to the
    upper channel with upper."""
    w, l = snap(device.w_um * 1000), snap(device.l_um * 1000)
    if device.fingers != 1 or w > mimarray.UNIT_MAX or l > mimarray.UNIT_MAX:
        raise LayoutError(f"cannot place {device.name}: one cap_mim_m3_1 of at most 30 um a side, MF = 1")
    origin = x + mimarray.PLATE_MARGIN + MARGIN
    base = y + mimarray.PLATE_MARGIN + MARGIN
    capm = Box(origin, base, origin + w, base + l)
    plate = capm.grow(mimarray.PLATE_MARGIN)
    cell.paint("m3", plate)
    cell.paint("mimcap", capm)
    pad = mimarray.contact(cell, capm)
    middle = (pad.y0 + pad.y1) // 2
    island_x = plate.x1 + 1000
    cell.paint("m4", Box(pad.x0, middle - 150, island_x + 400, middle + 150))
    cell.paint("m4", Box(island_x + 30, middle - 170, island_x + 370, middle + 170))
    cell.paint("m3", Box(island_x, middle - 250, island_x + 1200, middle + 250))
    cell.paint("via3", Box(island_x + 40, middle - 160, island_x + 360, middle + 160))
    top_x = island_x + 900
    via2(cell, top_x, middle)
    bottom_x = plate.x0 + 400
    bottom_y = plate.y0 + 400
    via2(cell, bottom_x, bottom_y)
    pins = [Pin(device.terminals["C0"], top_x, middle, "top" if upper else "bottom"),
            Pin(device.terminals["C1"], bottom_x, bottom_y, "bottom")]
    return Placed(Box(x, y, island_x + 1200 + MARGIN, plate.y1 + MARGIN), pins, solid=True, metal3=True)


def via2(cell: Cell, x: int, y: int) -> None:
    """A via2 with metal2 and metal3 past it above and below, as via2.4a and via2.5 want."""
    half = r.VIA2 // 2
    pad = Box(x - half, y - half - 50, x + half, y + half + 50)
    cell.paint("m2", pad)
    cell.paint("m3", pad)
    cell.paint("via2", Box(x - half, y - half, x + half, y + half))


def pack(spans: dict[str, tuple[int, int]], near: tuple[str, ...] = ()) -> dict[str, int]:
    """Tracks for net spans, packed left-edge first; a track is shared only with a clear gap.
    The nets in near take the tracks nearest the row, and an empty track parts them from the rest."""
    for net, span in spans.items():
        if not span or len(span) != 2 or span[1] < span[0]:
            raise LayoutError(f"cannot give {net} a track: its span {span!r} is no start and stop, left to right")
    tracks = {}
    first = 0
    for chosen in ([net for net in spans if net in near], [net for net in spans if net not in near]):
        ends: list[int] = []
        for net in sorted(chosen, key=lambda net: (spans[net][0], net)):
            start, stop = spans[net]
            for index, end in enumerate(ends):
                if end + TRACK_PITCH <= start:
                    ends[index] = stop
                    tracks[net] = first + index
                    break
            else:
                tracks[net] = first + len(ends)
                ends.append(stop)
        if ends:
            first += len(ends) + 1
    return tracks


def gap_columns(rows: list[list[Placed]], pins: dict, reached: dict, nets: list[str]) -> dict[str, int]:
    """Columns in the gaps between the items of a row, for nets that reach only the two channels
    of that row, each in the free lane nearest the middle of its pins."""
    lanes = {}
    for index, row in enumerate(rows):
        parts = sorted(row, key=lambda part: part.box.x0)
        lanes[index] = [x for one, two in zip(parts, parts[1:])
                        for x in range(one.box.x1 + GAP_LANE_MARGIN, two.box.x0 - GAP_LANE_MARGIN + 1, COLUMN_PITCH)]
    found = {}
    for net in sorted(nets):
        rows_reached = {key[0] for key in reached[net]}
        if len(rows_reached) != 1:
            continue
        index = rows_reached.pop()
        xs = [pin.x for side in ("bottom", "top") for pin in pins[(index, side)] if pin.net == net]
        middle = (min(xs) + max(xs)) // 2
        free = [x for x in lanes[index] if x not in found.values()]
        if free:
            found[net] = min(free, key=lambda x: abs(x - middle))
    return found


def place_beside(rows: list[list[Placed]], pins: dict, reached: dict, nets: list[str]) -> dict[str, int]:
    """Columns among the nets' own pins: each at the x that adds least track, clear of every other
    pin's stub, every instance or gate cell with metal2 that it would cross and every column
    beside it; a net with no such x is left out, for a column right of the rows."""
    order = [(index, side) for index in range(len(rows)) for side in ("bottom", "top")]
    right = max(part.box.x1 for row in rows for part in row)
    taken: list[tuple[int, int, int]] = []
    columns = {}
    for net in nets:
        levels = sorted(order.index(key) for key in reached[net])
        low, high = levels[0], levels[-1]
        crossed = [index for index in range(len(rows)) if low <= 2 * index and high >= 2 * index + 1]
        touched = {order[level] for level in range(low, high + 1)}

        # blocked x ranges: stubs in every channel the column passes, and instances it crosses
        blocked = []
        for key in touched:
            for pin in pins[key]:
                if pin.net != net:
                    blocked.append((pin.x - PIN_PITCH + 5, pin.x + PIN_PITCH - 5))
                else:
                    blocked += [(pin.x - PIN_PITCH + 5, pin.x - 5), (pin.x + 5, pin.x + PIN_PITCH - 5)]
        for index in crossed:
            for part in rows[index]:
                if part.solid:
                    blocked.append((part.box.x0 - PIN_PITCH, part.box.x1 + PIN_PITCH))
                blocked += [(start - PIN_PITCH, stop + PIN_PITCH) for start, stop in part.keepout]
                for pin in part.pins:
                    if pin.net != net:
                        blocked.append((pin.x - PIN_PITCH + 5, pin.x + PIN_PITCH - 5))
        for x, one, two in taken:
            if one <= high and two >= low:
                blocked.append((x - COLUMN_PITCH + 5, x + COLUMN_PITCH - 5))

        # candidates at the net's pins and just clear of each blocked range
        xs = {key: [pin.x for pin in pins[key] if pin.net == net] for key in reached[net]}
        every = [x for group in xs.values() for x in group]
        candidates = set(every)
        for start, stop in blocked:
            candidates |= {snap(start - 5), snap(stop + 5)}
        leftmost = min(part.box.x0 for row in rows for part in row)
        free = [x for x in candidates if leftmost <= x <= right and not any(a <= x <= b for a, b in blocked)]
        if not free:
            continue

        def added(x: int) -> int:
            return sum(max(group + [x]) - min(group + [x]) for group in xs.values() if group)

        middle = sorted(every)[len(every) // 2]
        best = min(free, key=lambda x: (added(x), abs(x - middle), x))
        columns[net] = best
        taken.append((best, low, high))
    return columns


class Channels:
    """Tracks of the channel below and above each row, the rows' heights between them, and the
    columns that join a net's tracks in several channels."""

    def __init__(self, rows: list[list[Placed]], ports: list[str], near: tuple[str, ...] = (),
                 edge: list[Placed] = (), left: tuple[str, ...] = (), beside: bool = False,
                 ports_up: bool = False, in_gaps: bool = False):
        self.ports = ports
        self.ports_up = ports_up
        pins = {(index, side): [pin for part in row for pin in part.pins if pin.side == side]
                for index, row in enumerate(rows) for side in ("bottom", "top")}
        edge_pins = [pin for part in edge for pin in part.pins]
        sides = {pin.side for pin in edge_pins}
        if len(sides) > 1:
            raise LayoutError("the edge column has ports on its bottom and on its top edge")
        joined = (0, "bottom") if sides != {"top"} else (len(rows) - 1, "top")
        self.joined = joined
        nets = sorted({pin.net for group in pins.values() for pin in group} | {pin.net for pin in edge_pins}
                      | set(ports))
        reached = {net: [key for key, group in pins.items() if any(pin.net == net for pin in group)] for net in nets}
        for net in {pin.net for pin in edge_pins}:
            if joined not in reached[net]:
                reached[net].append(joined)
        for net in ports:
            if not reached[net]:
                raise LayoutError(f"port {net} reaches no device")
        right = max(part.box.x1 for row in rows for part in row)
        several = [net for net in nets if len(reached[net]) > 1 or ports_up and net in ports]
        self.columns = {}
        if beside:
            self.columns = place_beside(rows, pins, reached, [net for net in several if net in near]
                                        + [net for net in several if net not in near])
        elif in_gaps:
            self.columns = gap_columns(rows, pins, reached, [net for net in several if not (ports_up and net in ports)])
        several = [net for net in several if net not in self.columns]
        self.columns.update({net: right + MARGIN + index * COLUMN_PITCH for index, net in enumerate(several)})
        self.rows_right = right + MARGIN + (len(several) - 1) * COLUMN_PITCH + STUB // 2 if several else right

        # move the edge column's pins right of the columns, into the channel they join
        self.edge_x = right + MARGIN + len(several) * COLUMN_PITCH
        pins[joined] = pins[joined] + [Pin(pin.net, pin.x + self.edge_x, pin.y, pin.side) for pin in edge_pins]

        # a left track ends where an n-well ring's well may reach
        start = min(part.box.x0 for row in rows for part in row) - r.NWELL_ENCLOSURE

        # tracks packed in each channel, rows stacked with their channels
        self.tracks: dict[tuple, int] = {}
        self.spans: dict[tuple, tuple[int, int]] = {}
        self.base = []
        self.floor = []
        y = reach = 0
        for index, row in enumerate(rows):
            low = min(part.box.y0 for part in row if not part.tall)
            high = max(part.box.y1 for part in row if not part.tall)
            reach = max([reach] + [y + part.box.height for part in row if part.tall])
            counts = {}
            for side in ("bottom", "top"):
                spans = {}
                for net in nets:
                    xs = [pin.x for pin in pins[(index, side)] if pin.net == net]
                    if not xs:
                        continue
                    if net in self.columns:
                        xs.append(self.columns[net])
                    spans[net] = (min(xs) - 200, max(xs) + 200)
                    if net in left:
                        spans[net] = (start, spans[net][1])
                packed = pack(spans, near)
                counts[side] = max(packed.values(), default=-1) + 1
                for net, track in packed.items():
                    self.spans[(net, index, side)] = spans[net]
                    self.tracks[(net, index, side)] = track
            bottom = y + counts["bottom"] * TRACK_PITCH
            self.base.append(bottom + CHANNEL_GAP - low)
            self.edge_y = self.base[0]
            if joined[1] == "top" and edge:
                self.edge_y = self.base[-1] + high - max(part.box.y1 for part in edge)
            self.floor.append(y)
            y = bottom + CHANNEL_GAP + (high - low) + CHANNEL_GAP + counts["top"] * TRACK_PITCH + CHANNEL_GAP
            for part in row:
                # a tall MiM's top plate must reach its own upper channel from below the next row
                if part.tall and max(pin.y - part.box.y0 for pin in part.pins) > y - self.floor[-1] - CHANNEL_GAP:
                    raise LayoutError("the top plate pin of a tall MiM lies above its row's upper channel")
        y = max(y, reach)
        self.top = self.stack_top = y

    def route(self, cell: Cell, rows: list[list[Placed]], edge: list[Placed] = ()) -> None:
        pins = {}
        boxes = {}
        for index, row in enumerate(rows):
            low = min(part.box.y0 for part in row if not part.tall)
            high = max(part.box.y1 for part in row if not part.tall)
            for side in ("bottom", "top"):
                group = [pin for part in row for pin in part.pins if pin.side == side]
                if (index, side) == self.joined:
                    group += [pin for part in edge for pin in part.pins]
                pins[(index, side)] = group

                # every net of a channel must leave its pins at distinct columns
                ordered = sorted(group, key=lambda pin: pin.x)
                for one, two in zip(ordered, ordered[1:]):
                    if one.net != two.net and two.x - one.x < PIN_PITCH:
                        raise LayoutError(f"{cell.name}: pins of {one.net} and {two.net} are {two.x - one.x} nm "
                                          f"apart at x = {one.x} nm, too close for two stubs")
            for (net, row_index, side), track in self.tracks.items():
                if row_index != index:
                    continue
                if side == "top":
                    y0 = high + CHANNEL_GAP + track * TRACK_PITCH
                else:
                    y0 = low - CHANNEL_GAP - TRACK - track * TRACK_PITCH
                start, stop = self.spans[(net, index, side)]
                box = Box(start, y0, stop, y0 + TRACK)
                cell.wire(net, "m1", box)
                boxes[(net, index, side)] = box

        self.top = max([box.y1 for box in boxes.values()] + [part.box.y1 for row in rows for part in row])
        self.bottom = min([box.y0 for box in boxes.values()] + [part.box.y0 for row in rows for part in row])

        # stubs from pins to their tracks
        reach = STUB // 2 + VIA_END
        for (index, side), group in pins.items():
            for pin in group:
                track = boxes[(pin.net, index, side)]
                middle = (track.y0 + track.y1) // 2
                via(cell, pin.x, middle, pin.net)
                y0, y1 = sorted((pin.y, middle))
                cell.wire(pin.net, "m2", Box(pin.x - STUB // 2, y0 - reach, pin.x + STUB // 2, y1 + reach))

        # columns through every channel that a net reaches
        for net, x in self.columns.items():
            levels = sorted((box.y0 + box.y1) // 2 for key, box in boxes.items() if key[0] == net)
            for level in levels:
                via(cell, x, level, net)
            top = self.stack_top if self.ports_up and net in self.ports else levels[-1] + reach
            cell.wire(net, "m2", Box(x - STUB // 2, levels[0] - reach, x + STUB // 2, top))
            if self.ports_up and net in self.ports:
                cell.port(net, "metal2", Box(x - STUB // 2, top - 2 * STUB, x + STUB // 2, top))

        # ports and inner nets named on their tracks, an upper channel first, so that the
        # extracted netlist keeps the schematic's names
        for net in sorted({key[0] for key in boxes}):
            keys = sorted((key for key in boxes if key[0] == net), key=lambda key: (key[2] != "top", key[1]))
            track = boxes[keys[0]]
            box = Box(track.x0, track.y0, min(track.x1, track.x0 + 400), track.y1)
            if net in self.ports and not self.ports_up:
                cell.port(net, "metal1", box)
            elif net not in self.ports:
                cell.label(net, "metal1", box)
