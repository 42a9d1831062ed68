# MiM array placement, validation and checker

from collections import Counter

import pytest

from terramp import geometry, sweep
from terramp.layout import magic
from terramp.layout.tcl import LayoutError
from terramp.primitives import mimarray
from terramp.primitives.mimarray import MimArray
from tests.cases.shift import shift_polygon

CAPM = (89, 44)


def test_one_device_per_unit_and_no_dummies():
    array = MimArray("m", unit_um=10.0, ratio=(1, 1), unit_count=50, rows=12, columns=12)
    text = array.subcircuit().text()
    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == 100
    assert Counter((d[1], d[2]) for d in devices) == {("T1", "VSS"): 50, ("T2", "VSS"): 50}
    assert all(d[3:] == ["sky130_fd_pr__cap_mim_m3_1", "w=10", "l=10"] for d in devices)
    assert " m=" not in text


def test_cramp_groups_are_a_checkerboard():
    grid = MimArray("m", 10.0, (1, 1), 50, 12, 12).full_grid()
    assert grid[1][1:11] == ["T1", "T2"] * 5
    assert grid[2][1:11] == ["T2", "T1"] * 5
    assert all(unit is None for unit in grid[0] + grid[-1])


def test_unequal_ratio_fills_whole_columns_about_the_centre():
    grid = MimArray("m", 5.0, (1, 8), 2, 4, 11).full_grid()
    assert grid[1] == grid[2]
    assert grid[1] == [None] + ["T2"] * 4 + ["T1"] + ["T2"] * 4 + [None]


@pytest.mark.parametrize("changes, names", [
    (dict(unit_um=30.5), "unit_um"),
    (dict(unit_um=1.5), "unit_um"),
    (dict(unit_um=10.002), "unit_um"),
    (dict(device="nokit"), "device"),
    (dict(ratio=(1, 1), unit_count=3, rows=4, columns=5), "cannot share a centre"),
    (dict(ratio=(1, 2), unit_count=1, rows=5, columns=3), "do not fill whole columns"),
    (dict(rows=2, columns=8, unit_count=2, ratio=(1, 3)), "no room for it"),
    (dict(ratio=(1, 8), unit_count=2, rows=5, columns=5), "active grid holds"),
    (dict(ratio=(1,), unit_count=9, rows=5, columns=5), "without a dummy ring"),
    (dict(ratio=(1, 2, 3)), "ratio"),
    (dict(ratio=(1, 0)), "ratio"),
    (dict(unit_count=0), "unit_count"),
    (dict(bottom="T1"), "bottom"),
])
def test_mim_rejects(changes, names):
    parameters = dict(name="m", unit_um=8.0, ratio=(1, 2), unit_count=3, rows=5, columns=5)
    parameters.update(changes)
    with pytest.raises(LayoutError) as error:
        MimArray(**parameters).validate()
    assert names in str(error.value)


def test_unit_sizes_stay_inside_the_kit():
    for generator in sweep.PRIMITIVES:
        if isinstance(generator, MimArray):
            assert 2.0 <= generator.unit_um <= 30.0


@pytest.fixture(scope="module")
def odd_gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mim")
    generator = MimArray("mim_shift", unit_um=8.0, ratio=(1, 2), unit_count=3, rows=5, columns=5)
    return magic.run(generator.layout(), folder / "magic", port_order=generator.ports())


def test_built_array_is_centred(odd_gds):
    report = geometry.check_mim(odd_gds)
    assert report.groups == {"T1": 3, "T2": 6}
    assert report.problems == []


@pytest.mark.parametrize("dx, fails", [(15, True), (-15, True), (5, False), (-5, False)])
def test_one_unit_shifted(odd_gds, tmp_path, dx, fails):
    shifted = tmp_path / "shifted.gds"
    # unit 6 of 25 is the first active unit of the second row
    shift_polygon(odd_gds, shifted, CAPM, 6, dx)
    report = geometry.check_mim(shifted)

    # a T2 unit moved by d shifts its group's centroid by d / 6, well inside the tolerance,
    # so only the pairing catches it
    assert max(report.centroid_offsets.values()) < 3.0
    assert report.worst_pair_nm == pytest.approx(abs(dx) * (1 - 2 / 9), abs=0.6)
    assert bool(report.problems) is fails


def test_array_without_units_fails(tmp_path):
    from tests.cases.finger_layout import row

    path = tmp_path / "fingers.gds"
    row(path, "ABBA")
    with pytest.raises(geometry.GeometryError, match="no active MiM units"):
        geometry.check_mim(path)


def test_top_plate_contacts_are_minimum_squares():
    for generator in sweep.PRIMITIVES:
        if not isinstance(generator, MimArray):
            continue
        cell = generator.layout()
        units = [box for layer, box in cell.shapes if layer == "mimcap"]
        contacts = [box for layer, box in cell.shapes if layer == "mimcc"]
        print(f"{generator.name}: {len(contacts)} contacts in {len(units)} units")
        assert len(contacts) == len(units)
        assert all(box.width == box.height == mimarray.CONTACT for box in contacts)
        # capm must surround each contact by 0.08 um
        for unit in units:
            inside = [box for box in contacts if unit.x0 + 80 <= box.x0 and box.x1 <= unit.x1 - 80
                      and unit.y0 + 80 <= box.y0 and box.y1 <= unit.y1 - 80]
            assert len(inside) == 1


def test_checkerboard_units_carry_only_a_pad_and_a_stub_of_metal4():
    import klayout.db as db

    cell = sweep.by_name("mim_checker").layout()

    def region(layer):
        return db.Region([db.Box(box.x0, box.y0, box.x1, box.y1) for name, box in cell.shapes if name == layer])

    # one pad, and a minimum-width stub from the pad to the edge of the unit
    pad = mimarray.CONTACT + 2 * mimarray.PAD_SURROUND
    expected = (pad * pad + mimarray.TRACK * (mimarray.CONTACT_INSET - mimarray.PAD_SURROUND)) / 1e6
    over = (region("m4") & region("mimcap")).area() / 1e6 / 36
    print(f"mim_checker: {over:.4f} um2 of metal4 over each unit, {expected:.4f} um2 expected")
    assert over == pytest.approx(expected, rel=1e-9)


def test_cp_straps_join_every_unit(tmp_path):
    generator = sweep.by_name("mim_cp")
    gds = magic.run(generator.layout(), tmp_path / "magic", port_order=generator.ports())
    report = geometry.check_mim(gds)
    print(f"mim_cp: groups {report.groups}")
    assert report.groups == {"T1": 12}
    assert report.problems == []
