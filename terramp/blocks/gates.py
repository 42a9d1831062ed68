# Own gate cells

from __future__ import annotations

import itertools
from dataclasses import dataclass, field
from pathlib import Path

from .. import netlist as schematic
from ..layout.tcl import Box, Cell, LayoutError
from .draw import Pin, via

SITE = "terramp_core"
SITE_WIDTH = 460
HEIGHT = 4000
RAIL = 480
N_BOTTOM = 650
P_TOP = 3360
POLY_END = 130
HALF_GATE = 75
HALF_CUT = 85
CUT_INSET = 60
DIFF_PAST = 145
LI_PAST = 20
POLY_CONTACT = (1305, 1475)
POLY_PAD_HALF = 165
JOG = (1765, 1935)
INPUT_PAD = (1220, 1560)
OUTPUT_PAD = (1700, 2040)
PAD_HALF = 130
VSS_CUT = (155, 325)
VDD_CUT = (3675, 3845)
# the well tap sits lower than a strap's cut, so that the n-well encloses it by 0.18 um
TAP_VDD_CUT = (3560, 3730)
TAP_NFET = (700, 1120)
TAP_GATE = (1355, 1525)
NWELL_BOTTOM = 1700
# Ports of a gate cell with inner wiring leave from pads above its inner tracks, so that a
# metal2 stub from the pad up to a channel crosses none of them.
PORT_PAD = (2930, 3270)
TRACKS = (820, 1280, 1740, 2200, 2660)
TRACK_HALF = 130
SUPPLIES = ("VDD", "VSS")


@dataclass
class Drawn:
    """A row cell's geometry: its cell, its width, the pins and the shapes of each net."""

    cell: Cell
    width: int
    pins: list[Pin] = field(default_factory=list)
    inner: dict[str, tuple[int, int]] = field(default_factory=dict)


@dataclass
class Chain:
    """One side of a gate: the diffusion nets between its gates, left to right."""

    nodes: list[str]
    width: int


def arrange(name: str, devices: list[schematic.Device]) -> tuple[list[str], Chain, Chain]:
    """Order the gate's inputs so that both the nfet and the pfet chain share every diffusion."""
    sides = {"nfet": [d for d in devices if d.kind == "nfet"], "pfet": [d for d in devices if d.kind == "pfet"]}
    inputs = sorted({d.terminals["G"] for d in devices})
    for kind, group in sides.items():
        gates = sorted(d.terminals["G"] for d in group)
        if gates != inputs:
            raise LayoutError(f"{name}: each input must drive exactly one {kind}; the {kind}s take {gates}")
        widths = {round(d.w_um * 1000) for d in group}
        if len(widths) != 1:
            raise LayoutError(f"{name}: the {kind}s differ in width ({sorted(widths)} nm)")
        for d in group:
            if d.fingers != 1 or d.model.removeprefix("sky130_fd_pr__") not in ("nfet_01v8", "pfet_01v8"):
                raise LayoutError(f"{name}: cannot place {d.name} ({d.model}, nf = {d.fingers}) in a gate cell")
            if round(d.l_um * 1000) != 2 * HALF_GATE:
                raise LayoutError(f"{name}: {d.name} has l = {d.l_um} um; gate cells draw 0.15 um only")
    for order in itertools.permutations(inputs):
        chains = []
        for kind in ("nfet", "pfet"):
            by_gate = {d.terminals["G"]: d for d in sides[kind]}
            found = None
            for flips in itertools.product((False, True), repeat=len(order)):
                ends = []
                for gate, flip in zip(order, flips):
                    d = by_gate[gate]
                    ends.append((d.terminals["D"], d.terminals["S"]) if flip else (d.terminals["S"], d.terminals["D"]))
                if all(ends[i][1] == ends[i + 1][0] for i in range(len(ends) - 1)):
                    found = [ends[0][0]] + [end[1] for end in ends]
                    break
            if found is None:
                break
            chains.append(Chain(found, round(sides[kind][0].w_um * 1000)))
        else:
            return list(order), chains[0], chains[1]
    raise LayoutError(f"{name}: no input order shares the diffusion of both chains")


def draw_gate(cell: Cell, name: str, devices: list[schematic.Device], ports: set[str], x: int) -> tuple[int, list[Pin]]:
    """Draw one static CMOS gate with its left edge at x; return its width and its pins."""
    order, n_chain, p_chain = arrange(name, devices)
    columns = [x + SITE_WIDTH * (k + 1) for k in range(2 * len(order) + 1)]
    width = SITE_WIDTH * (2 * len(order) + 2)
    contacts = columns[0::2]
    polys = columns[1::2]
    n_box = (N_BOTTOM, N_BOTTOM + n_chain.width)
    p_box = (P_TOP - p_chain.width, P_TOP)

    # find the nets that need a contact
    counts: dict[str, int] = {}
    for net in n_chain.nodes + p_chain.nodes:
        counts[net] = counts.get(net, 0) + 1
    outputs = {net for net in counts if net not in SUPPLIES and (net in ports or counts[net] > 1)}
    if len(outputs) != 1:
        raise LayoutError(f"{name}: a gate cell drives one output, not {sorted(outputs) or 'none'}")
    output = outputs.pop()
    for kind, chain, supply in (("nfet", n_chain, "VSS"), ("pfet", p_chain, "VDD")):
        if ({"VDD", "VSS"} - {supply}) & set(chain.nodes):
            raise LayoutError(f"{name}: the {kind} chain reaches the other supply")

    # diffusion strips and channels
    cell.paint("ndiff", Box(contacts[0] - DIFF_PAST, n_box[0], contacts[-1] + DIFF_PAST, n_box[1]))
    cell.paint("pdiff", Box(contacts[0] - DIFF_PAST, p_box[0], contacts[-1] + DIFF_PAST, p_box[1]))
    for centre in polys:
        left, right = centre - HALF_GATE, centre + HALF_GATE
        cell.paint("nfet", Box(left, n_box[0], right, n_box[1]))
        cell.paint("pfet", Box(left, p_box[0], right, p_box[1]))
        cell.paint("poly", Box(left, n_box[0] - POLY_END, right, n_box[0]))
        cell.paint("poly", Box(left, n_box[1], right, p_box[0]))
        cell.paint("poly", Box(left, p_box[1], right, p_box[1] + POLY_END))

    # inputs: poly contact, li pad and metal1 pad
    pins = []
    for centre, net in zip(polys, order):
        contact = Box(centre - HALF_CUT, POLY_CONTACT[0], centre + HALF_CUT, POLY_CONTACT[1])
        cell.paint("poly", Box(centre - POLY_PAD_HALF, contact.y0 - 50, centre + POLY_PAD_HALF, contact.y1 + 50))
        cell.wire(net, "li", Box(centre - POLY_PAD_HALF, contact.y0, centre + POLY_PAD_HALF, contact.y1))
        cell.paint("pc", contact)
        cell.paint("mcon", contact)
        cell.wire(net, "m1", Box(centre - PAD_HALF, INPUT_PAD[0], centre + PAD_HALF, INPUT_PAD[1]))
        pins.append(Pin(net, centre, (INPUT_PAD[0] + INPUT_PAD[1]) // 2, "top"))

    # diffusion contacts, supply straps and the output's li
    joined = []
    for chain, box, kind in ((n_chain, n_box, "ndc"), (p_chain, p_box, "pdc")):
        for centre, net in zip(contacts, chain.nodes):
            if net not in SUPPLIES and net != output:
                continue
            cut = Box(centre - HALF_CUT, box[0] + CUT_INSET, centre + HALF_CUT, box[1] - CUT_INSET)
            cell.paint(kind, cut)
            if net == "VSS":
                strap = Box(centre - HALF_CUT, VSS_CUT[0], centre + HALF_CUT, box[1] + LI_PAST)
                cell.wire(net, "li", strap)
                cell.paint("mcon", Box(centre - HALF_CUT, VSS_CUT[0], centre + HALF_CUT, VSS_CUT[1]))
            elif net == "VDD":
                strap = Box(centre - HALF_CUT, box[0] - LI_PAST, centre + HALF_CUT, VDD_CUT[1])
                cell.wire(net, "li", strap)
                cell.paint("mcon", Box(centre - HALF_CUT, VDD_CUT[0], centre + HALF_CUT, VDD_CUT[1]))
            elif kind == "ndc":
                cell.wire(net, "li", Box(centre - HALF_CUT, box[0] - LI_PAST, centre + HALF_CUT, JOG[1]))
                joined.append(centre)
            else:
                cell.wire(net, "li", Box(centre - HALF_CUT, JOG[0], centre + HALF_CUT, box[1] + LI_PAST))
                joined.append(centre)
    if not joined:
        raise LayoutError(f"{name}: the output {output} reaches no diffusion")
    cell.wire(output, "li", Box(min(joined) - HALF_CUT, JOG[0], max(joined) + HALF_CUT, JOG[1]))
    pad = min(joined)
    cell.paint("mcon", Box(pad - HALF_CUT, JOG[0], pad + HALF_CUT, JOG[1]))
    cell.wire(output, "m1", Box(pad - PAD_HALF, OUTPUT_PAD[0], pad + PAD_HALF, OUTPUT_PAD[1]))
    pins.append(Pin(output, pad, (OUTPUT_PAD[0] + OUTPUT_PAD[1]) // 2, "top"))
    return width, pins


def rails_and_well(cell: Cell, width: int) -> None:
    cell.wire("VSS", "m1", Box(0, 0, width, RAIL))
    cell.wire("VDD", "m1", Box(0, HEIGHT - RAIL, width, HEIGHT))
    cell.paint("nwell", Box(0, NWELL_BOTTOM, width, HEIGHT))


def pack_tracks(spans: dict[str, tuple[int, int]]) -> dict[str, int]:
    """Tracks for net spans, left edge first; a track is shared only with a clear gap."""
    ends: list[int] = []
    tracks = {}
    for net in sorted(spans, key=lambda net: (spans[net][0], net)):
        start, stop = spans[net]
        for index, end in enumerate(ends):
            if end + 2 * TRACK_HALF + 140 <= start:
                ends[index] = stop
                tracks[net] = index
                break
        else:
            tracks[net] = len(ends)
            ends.append(stop)
    return tracks


class GateCell:
    """A row cell drawn from its netlisted schematic: one static CMOS gate, or gates of such
    cells in a row joined on metal2 tracks inside the cell."""

    def __init__(self, name: str, netlist_dir: str = "build/spice", gds_dir: str = "build/gds"):
        self.name = name
        self.netlist_dir = netlist_dir
        self.gds_dir = gds_dir

    checks = ()

    def path(self) -> Path:
        return Path(self.netlist_dir) / f"{self.name}.spice"

    def read(self) -> schematic.Netlist:
        return schematic.read(self.path(), cells=set(GATES) - {self.name})

    def ports(self) -> list[str]:
        return list(self.read().ports)

    def validate(self) -> schematic.Netlist:
        sheet = self.read()
        for supply in SUPPLIES:
            if supply not in sheet.ports:
                raise LayoutError(f"{self.name}: a row cell needs the port {supply}")
        if sheet.devices and sheet.instances:
            raise LayoutError(f"{self.name}: a gate cell holds transistors or gates, not both")
        for instance in sheet.instances:
            if instance.cell not in GATES:
                raise LayoutError(f"{self.name}: cannot place {instance.name} ({instance.cell}) in a gate cell")
        return sheet

    def subcircuit(self):
        return None

    def gates(self) -> list[tuple[str, list[schematic.Device], dict[str, str]]]:
        """(name, devices, {net of the gate: net of this cell}) for each gate, left to right."""
        sheet = self.validate()
        if sheet.devices:
            return [(self.name, list(sheet.devices), {net: net for net in sheet.ports})]
        found = []
        for instance in sheet.instances:
            inner = schematic.read(self.path(), cells=set(GATES), subckt=instance.cell)
            found.append((f"{self.name}.{instance.name}", list(inner.devices), dict(zip(inner.ports, instance.nets))))
        return found

    def drawn(self) -> Drawn:
        sheet = self.validate()
        cell = Cell(self.name)
        x = 0
        pins = []
        for name, devices, nets in self.gates():
            renamed = [rename(d, nets) for d in devices]
            width, found = draw_gate(cell, name, renamed, set(nets.values()), x)
            pins += found
            x += width
        rails_and_well(cell, x)
        drawn = Drawn(cell, x)
        ports = [net for net in sheet.ports if net not in SUPPLIES]

        # join nets that reach several gates on metal2 tracks
        spans = {}
        for net in {pin.net for pin in pins}:
            xs = [pin.x for pin in pins if pin.net == net]
            if len(xs) > 1:
                spans[net] = (min(xs) - TRACK_HALF - 60, max(xs) + TRACK_HALF + 60)
        tracks = pack_tracks(spans)
        if tracks and max(tracks.values()) >= len(TRACKS):
            raise LayoutError(f"{self.name}: its inner nets need {max(tracks.values()) + 1} tracks, "
                              f"the cell holds {len(TRACKS)}")
        for net, index in tracks.items():
            level = TRACKS[index]
            start, stop = spans[net]
            cell.wire(net, "m2", Box(start, level - TRACK_HALF, stop, level + TRACK_HALF))
            for pin in (pin for pin in pins if pin.net == net):
                low, high = sorted((level, pin.y))
                cell.wire(net, "m1", Box(pin.x - PAD_HALF, low - 190, pin.x + PAD_HALF, high + 190))
                via(cell, pin.x, level, net)
            if net not in ports:
                drawn.inner[net] = (start + TRACK_HALF + 60, level)

        # ports leave from pads above the tracks, or from their own pad in a single gate
        for net in ports:
            reached = [pin for pin in pins if pin.net == net]
            if not reached:
                raise LayoutError(f"{self.name}: port {net} reaches no gate")
            pin = reached[0]
            if tracks:
                cell.wire(net, "m1", Box(pin.x - PAD_HALF, pin.y, pin.x + PAD_HALF, PORT_PAD[1]))
                pin = Pin(net, pin.x, (PORT_PAD[0] + PORT_PAD[1]) // 2, "top")
                box = Box(pin.x - PAD_HALF, PORT_PAD[0], pin.x + PAD_HALF, PORT_PAD[1])
            else:
                pad = INPUT_PAD if pin.y < JOG[0] else OUTPUT_PAD
                box = Box(pin.x - PAD_HALF, pad[0], pin.x + PAD_HALF, pad[1])
            cell.port(net, "metal1", box)
            drawn.pins.append(pin)
        cell.port("VDD", "metal1", Box(0, HEIGHT - RAIL, x, HEIGHT))
        cell.port("VSS", "metal1", Box(0, 0, x, RAIL))
        return drawn

    def layout(self) -> Cell:
        return self.drawn().cell

    def lef(self) -> str:
        drawn = self.drawn()
        return lef_macro(self.name, drawn, "CORE", self.read().ports)


class TapCell:
    """The well and substrate tie that closes each row of gate cells, with a decoupling nfet
    between the rails (its gate on VDD), which also gives the cell a device to compare."""

    name = "tap1"
    width = 4 * SITE_WIDTH
    checks = ()

    def __init__(self, netlist_dir: str = "build/spice", gds_dir: str = "build/gds"):
        self.netlist_dir = netlist_dir
        self.gds_dir = gds_dir

    def read(self) -> schematic.Netlist:
        return schematic.read(Path(self.netlist_dir) / f"{self.name}.spice")

    def ports(self) -> list[str]:
        return list(self.read().ports)

    def validate(self) -> schematic.Netlist:
        sheet = self.read()
        if sorted(sheet.ports) != sorted(SUPPLIES) or sheet.instances or len(sheet.devices) != 1:
            raise LayoutError(f"{self.name}: a tap cell has the ports VDD and VSS and one decoupling nfet")
        device = sheet.devices[0]
        wanted = {"D": "VSS", "G": "VDD", "S": "VSS", "B": "VSS"}
        if device.kind != "nfet" or device.terminals != wanted or device.fingers != 1:
            raise LayoutError(f"{self.name}: {device.name} must be one nfet with its gate on VDD and the rest on VSS")
        if round(device.l_um * 1000) != 2 * HALF_GATE or round(device.w_um * 1000) != 420:
            raise LayoutError(f"{self.name}: {device.name} must be 0.42 um by 0.15 um")
        return sheet

    def subcircuit(self):
        return None

    def drawn(self) -> Drawn:
        self.validate()
        cell = Cell(self.name)
        centre = self.width // 2
        rails_and_well(cell, self.width)

        # substrate tap under VSS, well tap under VDD
        for net, tap, contact, cut in (("VSS", "psd", "psc", VSS_CUT), ("VDD", "nsd", "nsc", TAP_VDD_CUT)):
            hole = Box(centre - HALF_CUT, cut[0], centre + HALF_CUT, cut[1])
            cell.paint(tap, Box(centre - 230, cut[0] - 65, centre + 230, cut[1] + 65))
            cell.wire(net, "li", Box(centre - 165, cut[0], centre + 165, cut[1]))
            cell.paint(contact, hole)
            cell.paint("mcon", hole)

        # decoupling nfet, raised clear of the substrate tap
        bottom, top = TAP_NFET
        left, right = centre - SITE_WIDTH, centre + SITE_WIDTH
        cell.paint("ndiff", Box(left - DIFF_PAST, bottom, right + DIFF_PAST, top))
        cell.paint("nfet", Box(centre - HALF_GATE, bottom, centre + HALF_GATE, top))
        cell.paint("poly", Box(centre - HALF_GATE, bottom - POLY_END, centre + HALF_GATE, bottom))
        cell.paint("poly", Box(centre - HALF_GATE, top, centre + HALF_GATE, TAP_GATE[0] - 50))
        contact = Box(centre - HALF_CUT, TAP_GATE[0], centre + HALF_CUT, TAP_GATE[1])
        cell.paint("poly", Box(centre - POLY_PAD_HALF, contact.y0 - 50, centre + POLY_PAD_HALF, contact.y1 + 50))
        cell.wire("VDD", "li", Box(centre - POLY_PAD_HALF, contact.y0, centre + POLY_PAD_HALF, contact.y1))
        cell.paint("pc", contact)
        cell.paint("mcon", contact)
        cell.wire("VDD", "m1", Box(centre - PAD_HALF, contact.y0 - 85, centre + PAD_HALF, HEIGHT - RAIL))
        for column in (left, right):
            cell.paint("ndc", Box(column - HALF_CUT, bottom + CUT_INSET, column + HALF_CUT, top - CUT_INSET))
            cell.wire("VSS", "li", Box(column - HALF_CUT, VSS_CUT[0], column + HALF_CUT, top + LI_PAST))
            cell.paint("mcon", Box(column - HALF_CUT, VSS_CUT[0], column + HALF_CUT, VSS_CUT[1]))

        cell.port("VDD", "metal1", Box(0, HEIGHT - RAIL, self.width, HEIGHT))
        cell.port("VSS", "metal1", Box(0, 0, self.width, RAIL))
        drawn = Drawn(cell, self.width)
        drawn.pins = [Pin("VDD", centre, HEIGHT - RAIL // 2, "top"), Pin("VSS", centre, RAIL // 2, "bottom")]
        return drawn

    def layout(self) -> Cell:
        return self.drawn().cell

    def lef(self) -> str:
        return lef_macro(self.name, self.drawn(), "CORE WELLTAP", ["VDD", "VSS"])


def rename(device: schematic.Device, nets: dict[str, str]) -> schematic.Device:
    terminals = {key: nets.get(net, f"?{net}") for key, net in device.terminals.items()}
    return schematic.Device(device.name, device.model, device.kind, terminals, device.w_um, device.l_um,
                            device.fingers, device.line)


LEF_LAYERS = {"li": "li1", "m1": "met1", "m2": "met2"}


def lef_macro(name: str, drawn: Drawn, kind: str, ports) -> str:
    """A LEF macro of the row cell: every shape of a port's net in its pin, the rest obstructions."""
    cell = drawn.cell
    owned = {}
    for net, shapes in cell.wires.items():
        for layer, box in shapes:
            owned[(layer, box)] = net
    pins: dict[str, list[tuple[str, Box]]] = {net: [] for net in ports}
    blocked = []
    for layer, box in cell.shapes:
        if layer not in LEF_LAYERS:
            continue
        net = owned.get((layer, box))
        if net in pins:
            pins[net].append((layer, box))
        else:
            blocked.append((layer, box))

    def rect(box: Box) -> str:
        return f"RECT {box.x0 / 1000:.3f} {box.y0 / 1000:.3f} {box.x1 / 1000:.3f} {box.y1 / 1000:.3f} ;"

    lines = [f"MACRO {name}", f"  CLASS {kind} ;", f"  FOREIGN {name} 0 0 ;", "  ORIGIN 0 0 ;",
             f"  SIZE {drawn.width / 1000:.3f} BY {HEIGHT / 1000:.3f} ;", "  SYMMETRY X Y ;", f"  SITE {SITE} ;"]
    for net in ports:
        if not pins[net]:
            raise LayoutError(f"{name}: port {net} has no metal")
        use = {"VDD": "POWER", "VSS": "GROUND"}.get(net, "SIGNAL")
        lines += [f"  PIN {net}", "    DIRECTION INOUT ;", f"    USE {use} ;", "    PORT"]
        for layer in LEF_LAYERS:
            boxes = [box for one, box in pins[net] if one == layer]
            if boxes:
                lines.append(f"      LAYER {LEF_LAYERS[layer]} ;")
                lines += [f"        {rect(box)}" for box in boxes]
        lines += ["    END", f"  END {net}"]
    if blocked:
        lines.append("  OBS")
        for layer in LEF_LAYERS:
            boxes = [box for one, box in blocked if one == layer]
            if boxes:
                lines.append(f"    LAYER {LEF_LAYERS[layer]} ;")
                lines += [f"      {rect(box)}" for box in boxes]
        lines.append("  END")
    lines.append(f"END {name}")
    return HEADER + "\n".join(lines) + "\nEND LIBRARY\n"


HEADER = 'VERSION 5.8 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n'


def site_lef() -> str:
    return HEADER + (f"SITE {SITE}\n  CLASS CORE ;\n  SYMMETRY Y ;\n"
            f"  SIZE {SITE_WIDTH / 1000:.3f} BY {HEIGHT / 1000:.3f} ;\nEND {SITE}\nEND LIBRARY\n")


GATES = ("inv1", "nand2", "nor2", "nor3", "edgeff")
TAP = "tap1"


def cells() -> list:
    return [GateCell(name) for name in GATES] + [TapCell()]
