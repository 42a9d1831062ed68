# Finger symmetry and guard ring checks on a GDS

from __future__ import annotations

import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

# A partner may sit at most this far from the mirror image of its finger. Magic draws on a
# 5 nm grid, so a partner one grid step off passes and two steps pass, three fail.
TOLERANCE_NM = 10.0

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "via4": (71, 44), "m5": (72, 20), "capm2": (97, 44),
}
TEXTS = {"li": [(67, 5), (67, 16)], "m1": [(68, 5), (68, 16)], "m2": [(69, 5), (69, 16)],
         "m3": [(70, 5), (70, 16)], "m4": [(71, 5), (71, 16)], "m5": [(72, 5), (72, 16)]}

# The MiM layers with the metal under each. A capm unit's group is its own net (its top plate,
# reached by via3 from metal4); a capm2 unit's top plate is reached by via4 from metal5, the
# common net of a stacked array, so its group is the net of the metal4 plate under it.
MIM_LAYERS = {"capm": ("m3", "top"), "capm2": ("m4", "bottom")}


class GeometryError(Exception):
    """The GDS cannot be checked: missing, unreadable or without the structure asked for."""


@dataclass
class FingerRecord:
    x: float
    y: float
    width: float
    height: float
    gate: str
    terminals: tuple[str, str]

    @property
    def dummy(self) -> bool:
        return self.terminals[0] == self.terminals[1] == self.gate


@dataclass
class PairResult:
    device: str
    finger: tuple[float, float]
    partner: tuple[float, float]
    offset_nm: float


@dataclass
class FingerReport:
    cell: str
    fingers: int
    devices: int
    centre: tuple[float, float]
    pairs: list[PairResult] = field(default_factory=list)
    problems: list[str] = field(default_factory=list)

    @property
    def worst(self) -> PairResult | None:
        return max(self.pairs, key=lambda pair: pair.offset_nm) if self.pairs else None


def load(path: str | Path):
    """Read a GDS with exactly one top cell."""
    import klayout.db as db

    path = Path(path)
    if not path.is_file():
        raise GeometryError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:  # klayout raises its own RuntimeError subclasses
        raise GeometryError(f"{path}: unreadable GDS ({error})") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise GeometryError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def _region(layout, top, layer):
    import klayout.db as db

    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def _extract(layout, top):
    """Connect the conducting layers from diffusion up to metal4, with net names from labels."""
    import klayout.db as db

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            index = layout.layer(number, datatype)
        layers[name] = l2n.make_polygon_layer(index, name)
    gate = layers["diff"] & layers["poly"]
    sd = layers["diff"] - layers["poly"]
    l2n.register(gate, "gate")
    l2n.register(sd, "sd")

    # a via3 over a MiM top plate joins that plate, not metal3, to metal4, and a via4 over an
    # upper MiM plate joins it, not metal4, to metal5
    top_via = layers["via3"] & layers["capm"]
    plate_via = layers["via3"] - layers["capm"]
    top_via4 = layers["via4"] & layers["capm2"]
    plate_via4 = layers["via4"] - layers["capm2"]
    for region, name in ((top_via, "top_via"), (plate_via, "plate_via"), (top_via4, "top_via4"),
                         (plate_via4, "plate_via4")):
        l2n.register(region, name)
    stack = [
        ("sd", "licon"), ("tap", "licon"), ("poly", "licon"), ("licon", "li"), ("li", "mcon"),
        ("mcon", "m1"), ("m1", "via1"), ("via1", "m2"), ("m2", "via2"), ("via2", "m3"),
        ("m3", "plate_via"), ("plate_via", "m4"), ("capm", "top_via"), ("top_via", "m4"),
        ("m4", "plate_via4"), ("plate_via4", "m5"), ("capm2", "top_via4"), ("top_via4", "m5"),
    ]
    regions = dict(layers, sd=sd, top_via=top_via, plate_via=plate_via, top_via4=top_via4,
                   plate_via4=plate_via4)
    del regions["via3"], regions["via4"]
    for name, region in regions.items():
        l2n.connect(region)
    for lower, upper in stack:
        l2n.connect(regions[lower], regions[upper])
    for name, texts in TEXTS.items():
        for number, datatype in texts:
            index = layout.find_layer(number, datatype)
            if index is None:
                continue
            label = l2n.make_text_layer(index, f"{name}_{number}_{datatype}")
            l2n.connect(regions[name], label)
    l2n.extract_netlist()
    return l2n, regions, gate


def _net_name(net) -> str:
    return net.expanded_name() if net.name else f"#{net.cluster_id}"


def fingers(path: str | Path) -> tuple[str, list[FingerRecord]]:
    """Every gate (poly over diffusion) with the nets of its gate and of the diffusion on both sides."""
    import klayout.db as db

    layout, top = load(path)
    l2n, regions, gate = _extract(layout, top)
    dbu = layout.dbu * 1000.0
    records = []
    for polygon in gate.merged().each():
        box = polygon.bbox()
        cx, cy = (box.left + box.right) / 2, (box.bottom + box.top) / 2
        sides = []
        for point in ((box.left - 1, cy), (box.right + 1, cy)), ((cx, box.bottom - 1), (cx, box.top + 1)):
            nets = [l2n.probe_net(regions["sd"], db.DPoint(*p) * layout.dbu) for p in point]
            if all(nets):
                sides.append(nets)
        if len(sides) != 1:
            raise GeometryError(f"{path}: the gate at ({cx * layout.dbu:.3f}, {cy * layout.dbu:.3f}) um "
                                "has no source and drain on exactly two opposite sides")
        gate_net = l2n.probe_net(regions["poly"], db.DPoint(cx, cy) * layout.dbu)
        if gate_net is None:
            raise GeometryError(f"{path}: the gate at ({cx * layout.dbu:.3f}, {cy * layout.dbu:.3f}) um has no poly net")
        terminals = tuple(sorted(_net_name(net) for net in sides[0]))
        records.append(FingerRecord(x=cx * dbu, y=cy * dbu,
                                    width=box.width() * dbu, height=box.height() * dbu,
                                    gate=_net_name(gate_net), terminals=terminals))
    return top.name, records


def pair_fingers(cell: str, records: list[FingerRecord], tolerance_nm: float = TOLERANCE_NM) -> FingerReport:
    """Pair every finger with the finger of its device nearest its point reflection
    through the common centre of all active fingers."""
    from scipy.optimize import linear_sum_assignment

    active = [record for record in records if not record.dummy]
    if not active:
        raise GeometryError(f"{cell}: the cell holds no fingers")
    groups: dict[tuple, list[FingerRecord]] = {}
    for record in active:
        groups.setdefault((record.gate, record.terminals), []).append(record)
    centre = np.mean([[record.x, record.y] for record in active], axis=0)
    report = FingerReport(cell, len(active), len(groups), (float(centre[0]), float(centre[1])))

    for (gate, terminals), members in sorted(groups.items()):
        name = f"gate {gate}, diffusion {'/'.join(terminals)}"
        points = np.array([[member.x, member.y] for member in members])
        mirrored = 2 * centre - points
        cost = np.linalg.norm(points[None, :, :] - mirrored[:, None, :], axis=2)
        rows, columns = linear_sum_assignment(cost)
        for row, column in zip(rows, columns):
            finger, partner = members[row], members[column]
            if (abs(finger.width - partner.width) > tolerance_nm
                    or abs(finger.height - partner.height) > tolerance_nm):
                report.problems.append(
                    f"{name}: finger at ({finger.x / 1000:.3f}, {finger.y / 1000:.3f}) um is "
                    f"{finger.width:.0f} x {finger.height:.0f} nm, its partner "
                    f"{partner.width:.0f} x {partner.height:.0f} nm")
            report.pairs.append(PairResult(name, (finger.x, finger.y), (partner.x, partner.y),
                                           float(cost[row, column])))
    for pair in report.pairs:
        if pair.offset_nm > tolerance_nm:
            report.problems.append(
                f"{pair.device}: the partner of the finger at ({pair.finger[0] / 1000:.3f}, "
                f"{pair.finger[1] / 1000:.3f}) um lies {pair.offset_nm:.1f} nm from its mirror image "
                f"(tolerance {tolerance_nm:g} nm)")
    return report


@dataclass
class UnitReport:
    cell: str
    units: int
    groups: dict[str, int]
    centre: tuple[float, float]
    centroid_offsets: dict[str, float] = field(default_factory=dict)
    worst_pair_nm: float = 0.0
    problems: list[str] = field(default_factory=list)


def _pairs(points, centre):
    """Offset of each point's partner from the point's reflection through the centre."""
    from scipy.optimize import linear_sum_assignment

    mirrored = 2 * centre - points
    cost = np.linalg.norm(points[None, :, :] - mirrored[:, None, :], axis=2)
    rows, columns = linear_sum_assignment(cost)
    return cost[rows, columns]


def mim_units(l2n, regions, layout, path, layer: str) -> dict[str, list[tuple[float, float]]]:
    """Centres in nm of the active units on one MiM layer, by group."""
    import klayout.db as db

    if layer not in MIM_LAYERS:
        raise GeometryError(f"{layer!r} is not a MiM layer; use one of {', '.join(MIM_LAYERS)}")
    under, side = MIM_LAYERS[layer]
    dbu = layout.dbu * 1000.0
    groups: dict[str, list[tuple[float, float]]] = {}
    for polygon in regions[layer].merged().each():
        box = polygon.bbox()
        point = db.DPoint((box.left + box.right) / 2, (box.bottom + box.top) / 2) * layout.dbu
        plate = l2n.probe_net(regions[layer], point)
        bottom = l2n.probe_net(regions[under], point)
        if plate is None or bottom is None:
            raise GeometryError(f"{path}: the {layer} unit at ({point.x:.3f}, {point.y:.3f}) um has no "
                                "top or bottom plate net")
        if plate.cluster_id == bottom.cluster_id:
            continue
        group = _net_name(plate if side == "top" else bottom)
        groups.setdefault(group, []).append(((box.left + box.right) / 2 * dbu, (box.bottom + box.top) / 2 * dbu))
    return groups


def check_mim(path: str | Path, tolerance_nm: float = TOLERANCE_NM,
              layers: tuple[str, ...] = ("capm",)) -> UnitReport:
    """Every group of MiM units has its centroid on the common centre of all active units of
    its layer, and each unit has a partner of its group at its point reflection. With both
    layers of a stacked array, every group must also hold as many units on one as on the other."""
    layout, top = load(path)
    l2n, regions, _ = _extract(layout, top)
    found = {layer: mim_units(l2n, regions, layout, path, layer) for layer in layers}
    for layer, groups in found.items():
        if not groups:
            where = "" if layers == ("capm",) else f" on {layer}"
            raise GeometryError(f"{top.name}: the cell holds no active MiM units{where}")

    # a single layer keeps the plain group names
    def key(group, layer):
        return group if len(layers) == 1 else f"{group} on {layer}"

    every = [point for groups in found.values() for points in groups.values() for point in points]
    report = UnitReport(top.name, len(every),
                        {key(group, layer): len(points) for layer, groups in found.items()
                         for group, points in groups.items()}, (0.0, 0.0))
    for layer, groups in found.items():
        points_of_layer = np.array([point for points in groups.values() for point in points])
        centre = points_of_layer.mean(axis=0)
        if layer == layers[0]:
            report.centre = (float(centre[0]), float(centre[1]))
        for group, points in sorted(groups.items()):
            name = key(group, layer)
            array = np.array(points)
            offset = float(np.linalg.norm(array.mean(axis=0) - centre))
            report.centroid_offsets[name] = offset
            if offset > tolerance_nm:
                report.problems.append(f"group {name}: its centroid lies {offset:.1f} nm from the common "
                                       f"centre (tolerance {tolerance_nm:g} nm)")
            worst = float(_pairs(array, centre).max())
            report.worst_pair_nm = max(report.worst_pair_nm, worst)
            if worst > tolerance_nm:
                report.problems.append(f"group {name}: a unit's partner lies {worst:.1f} nm from its mirror "
                                       f"image (tolerance {tolerance_nm:g} nm)")

    # the same units on both layers
    if len(layers) > 1:
        names = sorted({group for groups in found.values() for group in groups})
        for group in names:
            counts = {layer: len(found[layer].get(group, [])) for layer in layers}
            if len(set(counts.values())) > 1:
                text = ", ".join(f"{count} on {layer}" for layer, count in counts.items())
                report.problems.append(f"group {group}: {text}")
    return report


def check_pnp(path: str | Path, tolerance_nm: float = TOLERANCE_NM) -> UnitReport:
    """One emitter net holds a single emitter and another holds eight, centred on the single one."""
    layout, top = load(path)
    l2n, regions, _ = _extract(layout, top)
    dbu = layout.dbu * 1000.0
    import klayout.db as db

    emitters = (regions["diff"] & regions["nwell"]).merged()
    groups: dict[str, list[tuple[float, float]]] = {}
    for polygon in emitters.each():
        box = polygon.bbox()
        point = db.DPoint((box.left + box.right) / 2, (box.bottom + box.top) / 2) * layout.dbu
        net = l2n.probe_net(regions["sd"], point)
        if net is None:
            raise GeometryError(f"{path}: the emitter at ({point.x:.3f}, {point.y:.3f}) um has no net")
        groups.setdefault(_net_name(net), []).append(((box.left + box.right) / 2 * dbu,
                                                      (box.bottom + box.top) / 2 * dbu))
    sizes = sorted(len(points) for points in groups.values())
    if sizes != [1, 8]:
        raise GeometryError(f"{top.name}: expected one emitter net of 1 and one of 8 emitters, found "
                            f"{sizes or 'no emitters'}")
    single = next(np.array(points[0]) for points in groups.values() if len(points) == 1)
    name, eight = next((name, np.array(points)) for name, points in groups.items() if len(points) == 8)
    report = UnitReport(top.name, 9, {key: len(points) for key, points in groups.items()},
                        (float(single[0]), float(single[1])))
    offset = float(np.linalg.norm(eight.mean(axis=0) - single))
    report.centroid_offsets[name] = offset
    report.worst_pair_nm = float(_pairs(eight, single).max())
    if offset > tolerance_nm:
        report.problems.append(f"the centroid of the eight emitters ({name}) lies {offset:.1f} nm from the "
                               f"single one (tolerance {tolerance_nm:g} nm)")
    if report.worst_pair_nm > tolerance_nm:
        report.problems.append(f"an emitter of {name} has its partner {report.worst_pair_nm:.1f} nm from its "
                               f"mirror image about the single one (tolerance {tolerance_nm:g} nm)")
    return report


def check_fingers(path: str | Path, tolerance_nm: float = TOLERANCE_NM) -> FingerReport:
    cell, records = fingers(path)
    return pair_fingers(cell, records, tolerance_nm)


@dataclass
class RingReport:
    cell: str
    rings: int
    problems: list[str] = field(default_factory=list)


def check_ring(path: str | Path) -> RingReport:
    """The tap ring is one closed loop with one hole that holds every device shape,
    and metal1 over it is closed too."""
    layout, top = load(path)
    tap = _region(layout, top, LAYERS["tap"])
    rings = [polygon for polygon in tap.each() if polygon.holes() > 0]
    report = RingReport(top.name, len(rings))
    if not rings:
        report.problems.append("no closed tap ring: no tap polygon encloses an area")
        return report
    if len(rings) > 1:
        report.problems.append(f"{len(rings)} tap polygons enclose an area; expected one ring")
        return report
    ring = rings[0]
    if ring.holes() != 1:
        report.problems.append(f"the tap ring has {ring.holes()} holes; a ring has one")
        return report

    import klayout.db as db

    hole = db.Region(db.Polygon(list(ring.each_point_hole(0))))
    hull = db.Region(db.Polygon(list(ring.each_point_hull())))
    for name in ("diff", "poly"):
        outside = _region(layout, top, LAYERS[name]) - hole
        if not outside.is_empty():
            box = outside.bbox()
            report.problems.append(f"{name} at ({box.left * layout.dbu:.3f}, {box.bottom * layout.dbu:.3f}) um "
                                   "lies outside the ring's inner edge")

    # li and metal1 loops must surround the whole inside of the ring
    band = hull - hole
    for name in ("li", "m1"):
        cover = (_region(layout, top, LAYERS[name]) & band).merged()
        closed = False
        for polygon in cover.each():
            for index in range(polygon.holes()):
                inside = db.Region(db.Polygon(list(polygon.each_point_hole(index))))
                if (hole - inside).is_empty():
                    closed = True
        if not closed:
            report.problems.append(f"{name} over the tap ring is not a closed loop around its inside")

    # contacts on each of the four sides
    inner, outer = hole.bbox(), hull.bbox()
    sides = {
        "bottom": db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        "top": db.Box(outer.left, inner.top, outer.right, outer.top),
        "left": db.Box(outer.left, inner.bottom, inner.left, inner.top),
        "right": db.Box(inner.right, inner.bottom, outer.right, inner.top),
    }
    contacts = _region(layout, top, LAYERS["licon"]) & band
    for side, box in sides.items():
        if (contacts & db.Region(box)).is_empty():
            report.problems.append(f"the {side} side of the tap ring has no contacts")

    # one labelled net on tap and metal1 of every side
    l2n, regions, _ = _extract(layout, top)
    nets = {}
    for side, box in sides.items():
        for name in ("tap", "m1"):
            piece = _region(layout, top, LAYERS[name]) & band & db.Region(box)
            if piece.is_empty():
                continue
            point = next(piece.each()).bbox().center()
            net = l2n.probe_net(regions[name], point)
            nets[(side, name)] = _net_name(net) if net is not None else None
    names = set(nets.values())
    if len(names) != 1 or None in names:
        report.problems.append(f"the ring is not one net: {sorted(str(name) for name in names)}")
    elif next(iter(names)).startswith("#"):
        report.problems.append("the ring net carries no label")
    return report


def main(args) -> int:
    tolerance = args.tolerance_nm if args.tolerance_nm is not None else TOLERANCE_NM
    mim, pnp = getattr(args, "mim", False), getattr(args, "pnp", False)
    layers = ("capm", "capm2") if getattr(args, "stacked", False) else ("capm",)
    if not (args.fingers or args.ring or mim or pnp):
        print("terramp geometry: give --fingers, --ring, --mim or --pnp", file=sys.stderr)
        return 2
    failed = False
    for path in args.gds:
        try:
            if args.fingers:
                report = check_fingers(path, tolerance)
                worst = report.worst
                print(f"{report.cell}: {report.fingers} fingers in {report.devices} devices, centre "
                      f"({report.centre[0] / 1000:.3f}, {report.centre[1] / 1000:.3f}) um, worst partner "
                      f"offset {worst.offset_nm:.1f} nm (tolerance {tolerance:g} nm)", flush=True)
                for problem in report.problems:
                    print(f"  FAIL {problem}")
                failed |= bool(report.problems)
            if args.ring:
                ring = check_ring(path)
                print(f"{ring.cell}: {ring.rings} closed tap ring" + ("" if ring.rings == 1 else "s"), flush=True)
                for problem in ring.problems:
                    print(f"  FAIL {problem}")
                failed |= bool(ring.problems)
            for wanted, check, what in ((mim, check_mim, "units"), (pnp, check_pnp, "emitters")):
                if not wanted:
                    continue
                units = check(path, tolerance, layers) if check is check_mim else check(path, tolerance)
                offsets = ", ".join(f"{name} {offset:.1f} nm" for name, offset in units.centroid_offsets.items())
                print(f"{units.cell}: {units.units} {what} in groups {units.groups}, centroid offsets "
                      f"{offsets}, worst partner offset {units.worst_pair_nm:.1f} nm "
                      f"(tolerance {tolerance:g} nm)", flush=True)
                for problem in units.problems:
                    print(f"  FAIL {problem}")
                failed |= bool(units.problems)
        except GeometryError as error:
            print(f"FAIL {error}")
            failed = True
    print("geometry: FAIL" if failed else "geometry: PASS")
    return 1 if failed else 0
