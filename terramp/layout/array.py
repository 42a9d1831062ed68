# Finger arrays with buses and a guard ring

from __future__ import annotations

from dataclasses import dataclass

from . import mos
from . import ring as guard
from . import rules as r
from .centroid import Slot
from .rules import Mosfet
from .tcl import Box, Cell, LayoutError, snap
from ..spice import Subcircuit

MARGIN = 1000
ROW_GAP = 1110
TAP_STRIP = 410
# The kit's latch-up rules want every diffusion within 15 um of a tap of its well.
MAX_FINGER_W = 20000
TRACK_GAP = 700
PORT_STUB = 600


@dataclass(frozen=True)
class Terminals:
    """Nets of one device: drain, gate and source."""

    drain: str
    gate: str
    source: str


@dataclass
class ArrayPlan:
    device: Mosfet
    w: int
    l: int
    grid: list[list[Slot]]
    nets: dict[str, Terminals]
    sd_buses: list[str]
    gate_buses: list[str]
    bulk: str = "B"


def finger_size(device_name: str, w_um: float, l_um: float) -> tuple[Mosfet, int, int]:
    """The device and the finger size in nm, inside the model bins and the latch-up width."""
    device = r.mosfet(device_name)
    w, l = r.nm(w_um, "w_um"), r.nm(l_um, "l_um")
    device.check_size(w, l, "finger")
    if w > MAX_FINGER_W:
        raise LayoutError(f"w_um = {w_um} um is wider than the {MAX_FINGER_W / 1000:g} um "
                          "that keeps every diffusion within 15 um of a tap")
    return device, w, l


def _via(cell: Cell, x: int, y: int) -> None:
    """Drop a via1 with a metal1 pad that encloses it by 30 nm across the strap."""
    half = r.VIA1 // 2
    pad = r.VIA_PAD // 2
    cell.paint("m1", Box(x - pad, y - half, x + pad, y + half))
    cell.paint("via1", Box(x - half, y - half, x + half, y + half))


def _centre(box: Box) -> int:
    return snap((box.x0 + box.x1) / 2)


def draw(cell: Cell, plan: ArrayPlan) -> dict:
    """Draw the fingers of the plan with dummies at the row ends, their buses,
    left-hand tracks joining the rows, port stubs and the guard ring."""
    device, w, l = plan.device, plan.w, plan.l
    pitch = mos.pitch(l)
    columns = len(plan.grid[0])
    track_nets = list(dict.fromkeys(plan.gate_buses + plan.sd_buses))
    track_x = {net: MARGIN + index * r.TRACK_PITCH for index, net in enumerate(track_nets)}
    row_x0 = MARGIN + len(track_nets) * r.TRACK_PITCH + TRACK_GAP
    first_channel = row_x0 + r.DIFF_EXTENSION

    n_sd, n_gate = len(plan.sd_buses), len(plan.gate_buses)
    channel_offset = n_sd * r.BUS_PITCH + 500
    gate_offset = channel_offset + mos.top(l, w) + 300
    row_height = gate_offset + n_gate * r.BUS_PITCH + ROW_GAP
    row_x1 = first_channel + (columns + 1) * pitch + l + r.DIFF_EXTENSION
    bus_x1 = row_x1 - r.DIFF_EXTENSION + r.LICON_TO_GATE + r.LICON + 60
    inner = Box(0, 0, row_x1 + MARGIN, MARGIN + len(plan.grid) * row_height - ROW_GAP + MARGIN)

    buses: dict[str, list[Box]] = {net: [] for net in track_nets}
    fingers = []
    dummy_ties = []
    for row_index, row in enumerate(plan.grid):
        base = MARGIN + row_index * row_height
        channel_y = base + channel_offset
        sd_box = {net: Box(track_x[net] - 100, base + k * r.BUS_PITCH, bus_x1, base + k * r.BUS_PITCH + r.BUS)
                  for k, net in enumerate(plan.sd_buses)}
        gate_box = {net: Box(track_x[net] - 100, base + gate_offset + k * r.BUS_PITCH, bus_x1,
                             base + gate_offset + k * r.BUS_PITCH + r.BUS)
                    for k, net in enumerate(plan.gate_buses)}

        slots: list[Slot | None] = [None] + list(row) + [None]
        for column, slot in enumerate(slots):
            x = first_channel + column * pitch
            finger = mos.draw(cell, device, x, channel_y, w, l, dummy=slot is None)
            if slot is None:
                dummy_ties.append((finger, column == 0))
                continue
            terminals = plan.nets[slot.device]
            fingers.append((slot, finger, row_index, column))

            # source and drain straps down to their buses
            left, right = (terminals.drain, terminals.source) if slot.flipped else (terminals.source, terminals.drain)
            for strap, net in ((finger.left, left), (finger.right, right)):
                bus = sd_box[net]
                cell.paint("m1", Box(strap.x0, bus.y0, strap.x1, strap.y1))
                _via(cell, _centre(strap), (bus.y0 + bus.y1) // 2)

            # gate stub up to its bus
            bus = gate_box[terminals.gate]
            centre = _centre(finger.gate)
            cell.paint("m1", Box(centre - r.STRAP // 2, finger.gate.y0, centre + r.STRAP // 2, bus.y1))
            _via(cell, centre, (bus.y0 + bus.y1) // 2)

        for net, box in list(sd_box.items()) + list(gate_box.items()):
            buses[net].append(box)

    # tap strips between rows, tied to the ring on li
    tap_kind = "ntap" if device.polarity == "p" else "ptap"
    tap, contact = guard.KINDS[tap_kind]
    for row_index in range(1, len(plan.grid)):
        y0 = MARGIN + row_index * row_height - ROW_GAP + (ROW_GAP - TAP_STRIP) // 2
        strip = Box(MARGIN // 2, y0, inner.x1 - MARGIN // 2, y0 + TAP_STRIP)
        cell.paint(tap, strip)
        middle = (strip.y0 + strip.y1) // 2
        cell.paint("li", Box(-100, middle - 125, inner.x1 + 100, middle + 125))
        cell.paint(contact, Box(strip.x0 + 120, middle - 85, strip.x1 - 120, middle + 85))

    # dummies tie to the ring on li
    for finger, is_left in dummy_ties:
        tie = finger.left if is_left else finger.right
        y0 = tie.y0
        if is_left:
            cell.paint("li", Box(-100, y0, tie.x1, y0 + 170))
        else:
            cell.paint("li", Box(tie.x0, y0, inner.x1 + 100, y0 + 170))

    # buses, tracks and port stubs
    ring = guard.draw(cell, tap_kind, inner)
    ports = {}
    for net in track_nets:
        boxes = buses[net]
        for box in boxes:
            cell.paint("m2", box)
        x = track_x[net]
        track = Box(x, boxes[0].y0, x + r.VIA_PAD, boxes[-1].y1)
        cell.paint("m1", track)
        for box in boxes:
            _via(cell, x + r.VIA_PAD // 2, (box.y0 + box.y1) // 2)
        top = boxes[-1]
        stub = Box(ring.outer.x0 - PORT_STUB, top.y0, top.x0 + r.STRAP, top.y1)
        cell.paint("m2", stub)
        ports[net] = Box(stub.x0, stub.y0, stub.x0 + PORT_STUB - 100, stub.y1)
    for net, box in ports.items():
        cell.port(net, "metal2", box)
    bottom = ring.sides[0]
    cell.port(plan.bulk, "metal1", Box(bottom.x0 + 2 * guard.WIDTH, bottom.y0,
                                       bottom.x0 + 4 * guard.WIDTH, bottom.y1))
    return {"fingers": fingers, "ring": ring}


def subcircuit(name: str, plan: ArrayPlan, ports: list[str], title: str) -> Subcircuit:
    """Devices in grid order. The row-end dummies are drawn but left out here: shorted to the
    bulk they carry nothing, LVS drops them, and each costs a simulation a transistor."""
    sub = Subcircuit(name, ports, title=title)
    model, b = plan.device.model, plan.bulk
    for row in plan.grid:
        for slot in row:
            t = plan.nets[slot.device]
            sub.mos(model, t.drain, t.gate, t.source, b, plan.w, plan.l)
    return sub


class ArrayGenerator:
    """Layout and netlist of a generator that gives validate() an ArrayPlan and a title()."""

    checks = ("fingers", "ring")

    def layout(self) -> Cell:
        cell = Cell(self.name)
        draw(cell, self.validate())
        return cell

    def subcircuit(self) -> Subcircuit:
        return subcircuit(self.name, self.validate(), self.ports(), self.title())
