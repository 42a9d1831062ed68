# Unit-cell MiM capacitor array

from __future__ import annotations

from dataclasses import dataclass, field

from ..layout import centroid
from ..layout import rules as r
from ..layout.tcl import Box, Cell, LayoutError, snap
from ..spice import Subcircuit, fmt

UNIT_MIN = 2000
UNIT_MAX = 30000
SPACE = 840

# Magic extracts metal4 over a unit against the bottom plate as if the top plate were absent, so
# the top plate contact is drawn at the 0.32 um minimum and reached by minimum-width metal4.
CONTACT = 320
CONTACT_INSET = 200
PAD_SURROUND = 5
SHIELD_INSET = 195
PLATE_MARGIN = 700
TRACK = 300
BUS = 500
BUS_GAP = 1000
DUMMY_VIA = 320

# Stacked units. The upper capacitor's metal4 plate encloses it by 0.14 um and other metal4 keeps
# 1.34 um from it, so plates of neighbouring columns sit 1.22 um apart (1.2 um needed). The lower
# capacitor reaches 0.72 um past the upper one on one side, where its contact lies clear of the
# upper capacitor, because no via3 may lie under cap_mim_m3_2.
STACK_SPACE = 1500
STACK_TAB = 720
STACK_ENCLOSURE = 140
STACK_CONTACT = 1180
STACK_EXIT = 1300
TIE = 2200
TIE_VIA3 = (280, 600)
TIE_VIA4 = (820, 2000)


@dataclass
class MimArray:
    """Equal cap_mim_m3_1 units on a common metal3 bottom plate.

    Groups T1 (and T2) take ratio[0] and ratio[1] times unit_count units, placed about a
    common centre. With a dummy ring the outer units of the rows x columns grid are dummies
    whose top plates tie to the bottom plate.

    Every unit has one small top plate contact with its own metal4 pad. A 1:1 pair is placed
    as a checkerboard. Each unit reaches a metal4 track of its group in the column gap beside
    it, from a contact against that side, the tracks alternate between the groups, and one
    spare track in an outer gap gives both groups the same count. T1 tracks rise from the
    lowest T1 stub to a bus above the array and T2 tracks fall from the highest T2 stub to a
    bus below it. Any coupling between the groups is then common to both.

    Any other ratio is placed in whole columns, so that no wire of one group runs beside a
    unit of the other. The contacts sit at the unit centres and are strapped along each
    column, and every column leaves through the same exit, T1 up and T2 down, so each group's
    wiring grows with its unit count. A single group has its centre contacts strapped along
    each row, and the rows are joined along the first column.

    A stacked array puts a cap_mim_m3_2 over every cap_mim_m3_1, in parallel: metal3 and metal5
    are sheets on the bottom net and each column of units shares one metal4 plate, the top plate
    node of its group. Every ratio is then placed in whole columns, T1 plates rising to a bus
    above the array and T2 plates falling to a bus below, by exits of one length. Its dummy ring
    is the two outer columns, whose plates tie metal3 and metal5 together, because whole columns
    already give every group the same units at the upper and lower edges.
    """

    name: str
    unit_um: float
    ratio: tuple[int, ...]
    unit_count: int
    rows: int
    columns: int
    dummy_ring: bool = True
    bottom: str = "VSS"
    device: str = "cap_mim_m3_1"
    stacked: bool = False
    _grid: list | None = field(default=None, repr=False)

    @property
    def checks(self) -> tuple[str, ...]:
        return ("mim_stacked",) if self.stacked else ("mim",)

    def unit_nm(self) -> tuple[int, int]:
        """Width and length of the lower capacitor of a unit; the upper one is square."""
        unit = r.nm(self.unit_um, "unit_um")
        return unit, unit + STACK_TAB if self.stacked else unit

    def groups(self) -> list[str]:
        return [f"T{index}" for index in range(1, len(self.ratio) + 1)]

    def ports(self) -> list[str]:
        return [*self.groups(), self.bottom]

    def validate(self):
        if self._grid is not None:
            return self._grid
        if self.device != "cap_mim_m3_1":
            raise LayoutError(f"device = {self.device!r} is not a known capacitor; use cap_mim_m3_1")
        unit = r.nm(self.unit_um, "unit_um")
        if not UNIT_MIN <= unit <= UNIT_MAX:
            raise LayoutError(f"unit_um = {self.unit_um} um is outside the kit's {UNIT_MIN / 1000:g} um "
                              f"to {UNIT_MAX / 1000:g} um for one cap_mim_m3_1")
        if self.stacked and unit + STACK_TAB > UNIT_MAX:
            raise LayoutError(f"unit_um = {self.unit_um} um makes the lower capacitor of a stacked unit "
                              f"{(unit + STACK_TAB) / 1000:g} um long, above the kit's {UNIT_MAX / 1000:g} um")
        if not 1 <= len(self.ratio) <= 2:
            raise LayoutError(f"ratio = {self.ratio} must have one or two groups")
        if any(isinstance(part, bool) or not isinstance(part, int) or part < 1 for part in self.ratio):
            raise LayoutError(f"ratio = {self.ratio} must hold whole numbers of at least 1")
        r.whole_number(self.unit_count, "unit_count")
        r.whole_number(self.rows, "rows")
        r.whole_number(self.columns, "columns")
        if len(self.ratio) == 1 and self.dummy_ring and not self.stacked:
            raise LayoutError("a single group is strapped as one net on metal4, without a dummy ring; "
                              "set dummy_ring = False")
        if self.bottom in self.groups():
            raise LayoutError(f"bottom = {self.bottom!r} clashes with a top plate port")

        rows, columns = self.rows, self.columns
        if self.stacked:
            if self.dummy_ring:
                if columns < 3:
                    raise LayoutError(f"the dummy columns of a stacked array need at least 3 columns; "
                                      f"columns = {columns} leaves no room for them")
                columns -= 2
        elif self.dummy_ring:
            if rows < 3 or columns < 3:
                raise LayoutError(f"a dummy ring needs at least 3 x 3 units; rows = {rows} and "
                                  f"columns = {columns} leave no room for it")
            rows, columns = rows - 2, columns - 2
        counts = {group: part * self.unit_count for group, part in zip(self.groups(), self.ratio)}
        if rows * columns != sum(counts.values()):
            raise LayoutError(f"the {rows} x {columns} active grid holds {rows * columns} units, but the "
                              f"ratio {self.ratio} with unit_count = {self.unit_count} needs "
                              f"{sum(counts.values())}")
        try:
            if self.mode() == "columns":
                for group, count in counts.items():
                    if count % rows:
                        raise LayoutError(f"group {group} has {count} units, which do not fill whole "
                                          f"columns of the {rows}-row active grid")
                # in a stacked array the last group takes the outer columns, beside the dummies, so
                # that the converter group of mim_cramp carries the larger wiring and the trim on
                # the internal ramp stays above the kit's smallest MiM
                columns_of = {group: count // rows for group, count in counts.items()}
                if self.stacked:
                    columns_of = dict(reversed(list(columns_of.items())))
                order = centroid.place(columns_of, 1)[0]
                grid = [[order[column] for column in range(columns)] for _ in range(rows)]
            else:
                grid = centroid.place(counts, rows)
        except LayoutError as error:
            raise LayoutError(f"ratio = {self.ratio} cannot share a centre in the given grid: {error}") from None
        self._grid = grid
        return grid

    def mode(self) -> str:
        if self.stacked:
            return "columns"
        if len(self.ratio) == 1:
            return "sheet"
        return "checker" if self.ratio[0] == self.ratio[1] else "columns"

    def full_grid(self) -> list[list[str | None]]:
        """The group of every unit in the whole grid, None for a dummy."""
        grid = self.validate()
        if not self.dummy_ring:
            return [[slot.device for slot in row] for row in grid]
        if self.stacked:
            return [[None] + [slot.device for slot in row] + [None] for row in grid]
        blank = [None] * self.columns
        return [blank] + [[None] + [slot.device for slot in row] + [None] for row in grid] + [blank]

    def layout(self) -> Cell:
        if self.stacked:
            return self._stacked()
        full = self.full_grid()
        unit = r.nm(self.unit_um, "unit_um")
        pitch = unit + SPACE
        cell = Cell(self.name)
        rows, columns = self.rows, self.columns
        width = columns * pitch - SPACE
        height = rows * pitch - SPACE
        plate = Box(-PLATE_MARGIN, -PLATE_MARGIN, width + PLATE_MARGIN, height + PLATE_MARGIN)
        cell.paint("m3", plate)

        # units
        units = {}
        for row in range(rows):
            for column in range(columns):
                x, y = column * pitch, row * pitch
                units[(row, column)] = Box(x, y, x + unit, y + unit)
                cell.paint("mimcap", units[(row, column)])

        mode = self.mode()
        if mode == "sheet":
            self._single(cell, units, full)
        elif mode == "checker":
            self._tracks(cell, units, full, pitch, plate)
        else:
            self._columns(cell, units, full, pitch, plate)

        # tie the dummies to the bottom plate through a via3 just outside the unit
        for (row, column), capm in units.items():
            if full[row][column] is not None:
                continue
            if row == 0:
                side = "bottom"
            elif row == rows - 1:
                side = "top"
            elif mode == "checker":
                side = "bottom"
            else:
                side = "left" if column == 0 else "right"
            pad = contact(cell, capm, side)
            centre_x, centre_y = (pad.x0 + pad.x1) // 2, (pad.y0 + pad.y1) // 2
            x, y = {"bottom": (centre_x, capm.y0 - SPACE // 2), "top": (centre_x, capm.y1 + SPACE // 2),
                    "left": (capm.x0 - SPACE // 2, centre_y), "right": (capm.x1 + SPACE // 2, centre_y)}[side]
            via = Box(x - DUMMY_VIA // 2, y - DUMMY_VIA // 2, x + DUMMY_VIA // 2, y + DUMMY_VIA // 2)
            cell.paint("m4", via.grow(80))
            cell.paint("m4", Box(min(x, centre_x) - TRACK // 2, min(y, centre_y) - TRACK // 2,
                                 max(x, centre_x) + TRACK // 2, max(y, centre_y) + TRACK // 2))
            cell.paint("via3", via)

        cell.port(self.bottom, "metal3", Box(plate.x0, plate.y0, plate.x0 + 1000, plate.y0 + 1000))
        return cell

    def _single(self, cell, units, full):
        """Strap the pads of each row together and join the rows along the first column."""
        pads = {key: contact(cell, capm) for key, capm in units.items() if full[key[0]][key[1]] is not None}
        rows = sorted({row for row, _ in pads})
        columns = sorted({column for _, column in pads})
        for row in rows:
            first, last = pads[(row, columns[0])], pads[(row, columns[-1])]
            middle = (first.y0 + first.y1) // 2
            cell.paint("m4", Box(first.x0, middle - TRACK // 2, last.x1, middle + TRACK // 2))
        bottom, top = pads[(rows[0], columns[0])], pads[(rows[-1], columns[0])]
        middle = (bottom.x0 + bottom.x1) // 2
        cell.paint("m4", Box(middle - TRACK // 2, bottom.y0, middle + TRACK // 2, top.y1))
        middle = (top.y0 + top.y1) // 2
        cell.port("T1", "metal4", Box(top.x1, middle - TRACK // 2, top.x1 + 1000, middle + TRACK // 2))

    def _tracks(self, cell, units, full, pitch, plate):
        """Metal4 tracks in the column gaps, alternating between the groups."""
        first, second = self.groups()
        columns = self.columns
        low = 1 if self.dummy_ring else 0
        high = columns - 1 if self.dummy_ring else columns
        top_bus_y = plate.y1 + BUS_GAP
        bottom_bus_y = plate.y0 - BUS_GAP - BUS
        groups = {boundary: first if boundary % 2 == 0 else second for boundary in range(low, high + 1)}

        # a spare track in an outer gap evens the counts, so that both groups carry equal wiring
        counts = {group: list(groups.values()).count(group) for group in (first, second)}
        if counts[first] != counts[second] and self.dummy_ring:
            short = min(counts, key=counts.get)
            boundary = 0 if short == first else columns
            if boundary in groups:
                boundary = columns if boundary == 0 else 0
            groups[boundary] = short

        # each unit reaches the track of its group on one side, from a contact against that side
        reach = {first: [], second: []}
        for (row, column), capm in units.items():
            group = full[row][column]
            if group is None:
                continue
            side = column if groups.get(column) == group else column + 1
            if groups.get(side) != group:
                raise LayoutError(f"internal routing error at unit ({row}, {column})")
            middle = side * pitch - SPACE // 2
            pad = contact(cell, capm, "left" if side == column else "right")
            centre = (pad.y0 + pad.y1) // 2
            stub = Box(min(pad.x0, middle - TRACK // 2), centre - TRACK // 2,
                       max(pad.x1, middle + TRACK // 2), centre + TRACK // 2)
            cell.paint("m4", stub)
            reach[group].append(stub)

        # T1 tracks run from their lowest stub up to the top bus, T2 tracks from their highest stub down
        start = min(stub.y0 for stub in reach[first])
        end = max(stub.y1 for stub in reach[second])
        for boundary, group in groups.items():
            middle = boundary * pitch - SPACE // 2
            if group == first:
                cell.paint("m4", Box(middle - TRACK // 2, start, middle + TRACK // 2, top_bus_y + BUS))
            else:
                cell.paint("m4", Box(middle - TRACK // 2, bottom_bus_y, middle + TRACK // 2, end))

        # buses
        left = min(groups) * pitch - SPACE // 2 - TRACK // 2
        right = max(groups) * pitch - SPACE // 2 + TRACK // 2
        top_bus = Box(left, top_bus_y, right, top_bus_y + BUS)
        bottom_bus = Box(left, bottom_bus_y, right, bottom_bus_y + BUS)
        cell.paint("m4", top_bus)
        cell.paint("m4", bottom_bus)
        cell.port(first, "metal4", Box(top_bus.x0, top_bus.y0, top_bus.x0 + 1000, top_bus.y1))
        cell.port(second, "metal4", Box(bottom_bus.x0, bottom_bus.y0, bottom_bus.x0 + 1000, bottom_bus.y1))

    def _columns(self, cell, units, full, pitch, plate):
        """Strap the units of each column and take every column out through the same exit."""
        first, second = self.groups()
        rows, columns = self.rows, self.columns
        active_rows = [row for row in range(rows) if any(full[row][c] is not None for c in range(columns))]
        low, high = active_rows[0], active_rows[-1]
        top_bus_y = plate.y1 + BUS_GAP
        bottom_bus_y = plate.y0 - BUS_GAP - BUS
        buses = {first: [], second: []}
        for column in range(columns):
            group = full[low][column]
            if group is None:
                continue
            pads = [contact(cell, units[(row, column)]) for row in range(low, high + 1)]
            lowest, highest = pads[0], pads[-1]
            centre = (lowest.x0 + lowest.x1) // 2
            cell.paint("m4", Box(centre - TRACK // 2, lowest.y0, centre + TRACK // 2, highest.y1))

            # exit: into the row gap, along it to the column gap, then past the dummy row to the bus
            gap_x = units[(low, column)].x1 + SPACE // 2
            if group == first:
                gap_y = units[(high, column)].y1 + SPACE // 2
                cell.paint("m4", Box(centre - TRACK // 2, highest.y1, centre + TRACK // 2, gap_y + TRACK // 2))
                cell.paint("m4", Box(centre - TRACK // 2, gap_y - TRACK // 2, gap_x + TRACK // 2, gap_y + TRACK // 2))
                cell.paint("m4", Box(gap_x - TRACK // 2, gap_y - TRACK // 2, gap_x + TRACK // 2, top_bus_y + BUS))
            else:
                gap_y = units[(low, column)].y0 - SPACE // 2
                cell.paint("m4", Box(centre - TRACK // 2, gap_y - TRACK // 2, centre + TRACK // 2, lowest.y0))
                cell.paint("m4", Box(centre - TRACK // 2, gap_y - TRACK // 2, gap_x + TRACK // 2, gap_y + TRACK // 2))
                cell.paint("m4", Box(gap_x - TRACK // 2, bottom_bus_y, gap_x + TRACK // 2, gap_y + TRACK // 2))
            buses[group].append(gap_x)

        # shields tied to the bottom plate in every column gap, so that each unit sees the same
        # neighbours on both sides and no unit faces the other group
        active_columns = [c for c in range(columns) if full[low][c] is not None]
        bottom = units[(low, active_columns[0])].y0 + SHIELD_INSET
        top = units[(high, active_columns[0])].y1 - SHIELD_INSET
        for left in [active_columns[0] - 1] + active_columns:
            if left < 0 or left + 1 >= columns and left not in active_columns:
                continue
            middle = (left + 1) * pitch - SPACE // 2
            exit_group = full[low][left] if left >= 0 else None
            cell.paint("m4", Box(middle - TRACK // 2, bottom, middle + TRACK // 2, top))
            if exit_group == first:
                y = bottom - SHIELD_INSET - SPACE // 2
                stub = Box(middle - TRACK // 2, y, middle + TRACK // 2, bottom)
            else:
                y = top + SHIELD_INSET + SPACE // 2
                stub = Box(middle - TRACK // 2, top, middle + TRACK // 2, y)
            via = Box(middle - DUMMY_VIA // 2, y - DUMMY_VIA // 2, middle + DUMMY_VIA // 2, y + DUMMY_VIA // 2)
            cell.paint("m4", stub.union(via.grow(20)))
            cell.paint("via3", via)

        # one pitch of bus for each column, so that bus length follows the unit count
        for group, bus_y in ((first, top_bus_y), (second, bottom_bus_y)):
            xs = buses[group]
            bus = Box(min(xs) - pitch // 2, bus_y, max(xs) + pitch // 2, bus_y + BUS)
            cell.paint("m4", bus)
            cell.port(group, "metal4", Box(bus.x0, bus.y0, bus.x0 + 1000, bus.y1))

    def _stacked(self) -> Cell:
        full = self.full_grid()
        width, length = self.unit_nm()
        pitch_x, pitch_y = width + STACK_SPACE, length + SPACE
        rows, columns = self.rows, self.columns
        cell = Cell(self.name)

        # one metal4 plate a column, enclosing its upper capacitors and the lower contacts
        top = (rows - 1) * pitch_y + length
        plates = [Box(column * pitch_x - STACK_ENCLOSURE, 0, column * pitch_x + width + STACK_ENCLOSURE,
                      top + STACK_ENCLOSURE) for column in range(columns)]

        # bottom-net ties on the outer side of each dummy column, or on a bar of their own
        if self.dummy_ring:
            left, right = plates[0], plates[-1]
            ties = [Box(left.x0 - TIE, left.y0, left.x0, left.y1), Box(right.x1, right.y0, right.x1 + TIE, right.y1)]
        else:
            bar = plates[0].x0 - STACK_SPACE + STACK_ENCLOSURE
            ties = [Box(bar - TIE, plates[0].y0, bar, plates[0].y1)]
        outer = Box(min(box.x0 for box in ties + plates), 0, max(box.x1 for box in ties + plates),
                    top + STACK_ENCLOSURE)
        sheet = outer.grow(PLATE_MARGIN)
        cell.paint("m3", sheet)
        cell.paint("m5", sheet)
        for plate in plates:
            cell.paint("m4", plate)
        for tie in ties:
            cell.paint("m4", tie)

        # units: the lower capacitor with its contact in the strip below the upper one
        for row in range(rows):
            for column in range(columns):
                x, y = column * pitch_x, row * pitch_y
                middle_x = snap(x + width / 2)
                cell.paint("mimcap", Box(x, y, x + width, y + length))
                cell.paint("mimcc", Box(middle_x - CONTACT // 2, y + CONTACT_INSET, middle_x + CONTACT // 2,
                                        y + CONTACT_INSET + CONTACT))

                middle_y = snap(y + STACK_TAB + width / 2)
                half = STACK_CONTACT // 2
                cell.paint("mimcap2", Box(x, y + STACK_TAB, x + width, y + length))
                cell.paint("mim2cc", Box(middle_x - half, middle_y - half, middle_x + half, middle_y + half))

        # via3 and via4 down the ties, one pair a row
        for tie in ties:
            leftward = tie.x1 <= plates[0].x0
            edge, sign = (tie.x1, -1) if leftward else (tie.x0, 1)
            for row in range(rows):
                y = snap(row * pitch_y + length / 2)
                for layer, (near, far), size in (("via3", TIE_VIA3, DUMMY_VIA), ("via4", TIE_VIA4, STACK_CONTACT)):
                    a, b = edge + sign * near, edge + sign * far
                    cell.paint(layer, Box(min(a, b), y - size // 2, max(a, b), y + size // 2))

        # exits of one length to the buses, T1 up and T2 down. A bus spans its own group's columns,
        # so that it runs over no exit of the other group; equal groups take the whole width, so
        # that their buses are alike.
        groups = self.groups()
        active = [column for column in range(columns) if full[0][column] is not None]
        equal = len(set(self.ratio)) == 1
        buses = {}
        for index, group in enumerate(groups):
            own = active if equal else [column for column in active if full[0][column] == group]
            x0, x1 = plates[own[0]].x0, plates[own[-1]].x1
            if index == 0:
                bus_y = top + STACK_ENCLOSURE + STACK_EXIT
                buses[group] = Box(x0, bus_y, x1, bus_y + BUS)
            else:
                buses[group] = Box(x0, -STACK_EXIT - BUS, x1, -STACK_EXIT)
        for column in active:
            plate = plates[column]
            if full[0][column] == groups[0]:
                cell.paint("m4", Box(plate.x0, plate.y1, plate.x1, buses[groups[0]].y0))
            else:
                cell.paint("m4", Box(plate.x0, buses[groups[1]].y1, plate.x1, plate.y0))
        for group, bus in buses.items():
            cell.paint("m4", bus)
            cell.port(group, "metal4", Box(bus.x0, bus.y0, bus.x0 + 1000, bus.y1))
        cell.port(self.bottom, "metal3", Box(sheet.x0, sheet.y0, sheet.x0 + 1000, sheet.y0 + 1000))
        return cell

    def capacitance_units(self) -> dict[str, int]:
        return {group: part * self.unit_count for group, part in zip(self.groups(), self.ratio)}

    def subcircuit(self) -> Subcircuit:
        full = self.full_grid()
        ratio = ":".join(str(part) for part in self.ratio)
        kind = "stacked cap_mim_m3_1 and cap_mim_m3_2" if self.stacked else "cap_mim_m3_1"
        sub = Subcircuit(self.name, self.ports(),
                         title=f"{kind} array, {ratio} with {self.unit_count} units per part, "
                               f"{self.unit_um} um units, {self.rows} x {self.columns} grid")
        width, length = self.unit_nm()

        # dummy units, both plates on the bottom net, are drawn but left out, as LVS drops them
        for row in full:
            for group in row:
                if group is None:
                    continue
                sub.device("C", [group, self.bottom], "sky130_fd_pr__cap_mim_m3_1",
                           f"w={fmt(width)} l={fmt(length)}")
                # the upper capacitor's top plate is the metal5 sheet on the bottom net
                if self.stacked:
                    sub.device("C", [self.bottom, group], "sky130_fd_pr__cap_mim_m3_2",
                               f"w={fmt(width)} l={fmt(width)}")
        return sub


def contact(cell: Cell, capm: Box, side: str | None = None) -> Box:
    """Draw a top plate contact and its metal4 pad at the centre of a unit or against one side."""
    x = snap((capm.x0 + capm.x1) / 2) - CONTACT // 2
    y = snap((capm.y0 + capm.y1) / 2) - CONTACT // 2
    if side == "left":
        x = capm.x0 + CONTACT_INSET
    elif side == "right":
        x = capm.x1 - CONTACT_INSET - CONTACT
    elif side == "bottom":
        y = capm.y0 + CONTACT_INSET
    elif side == "top":
        y = capm.y1 - CONTACT_INSET - CONTACT
    box = Box(x, y, x + CONTACT, y + CONTACT)
    cell.paint("mimcc", box)
    pad = box.grow(PAD_SURROUND)
    cell.paint("m4", pad)
    return pad
