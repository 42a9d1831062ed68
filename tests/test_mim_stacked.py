# Stacked MiM arrays: generator, kit value and the check of both layers

import os
import re
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from terramp import cli, geometry, sizing, sweep
from terramp.layout import magic
from terramp.layout.tcl import LayoutError
from terramp.primitives import mimarray
from terramp.primitives.mimarray import MimArray
from tests import decks
from tests.cases.shift import remove_layer, remove_polygon, shift_polygon

CAPM = (89, 44)
CAPM2 = (97, 44)
VIA3 = (70, 44)
VIA4 = (71, 44)
STACKED = [generator for generator in sweep.PRIMITIVES if isinstance(generator, MimArray) and generator.stacked]
MIM_CELLS = [generator.name for generator in sweep.PRIMITIVES if isinstance(generator, MimArray)]


# generator

def test_every_unit_holds_both_capacitors():
    cramp = sweep.by_name("mim_cramp")
    width, length = cramp.unit_nm()
    devices = [line.split() for line in cramp.subcircuit().text().splitlines() if line.startswith("X")]
    count = Counter((d[1], d[2], d[3]) for d in devices)
    print(f"mim_cramp: {dict(count)}")
    units = sizing.size().cramp_units
    assert count == {("T1", "VSS", "sky130_fd_pr__cap_mim_m3_1"): units,
                     ("T2", "VSS", "sky130_fd_pr__cap_mim_m3_1"): units,
                     ("VSS", "T1", "sky130_fd_pr__cap_mim_m3_2"): units,
                     ("VSS", "T2", "sky130_fd_pr__cap_mim_m3_2"): units}
    for device in devices:
        size = [f"w={width / 1000:g}", f"l={(length if device[3].endswith('m3_1') else width) / 1000:g}"]
        assert device[4:] == size


def test_cramp_groups_fill_whole_columns_with_the_converter_group_outside():
    grid = sweep.by_name("mim_cramp").full_grid()
    assert all(row == grid[0] for row in grid)
    assert grid[0][0] is None and grid[0][-1] is None
    assert grid[0][1] == grid[0][-2] == "T2"
    assert Counter(grid[0]) == {"T1": 6, "T2": 6, None: 2}


@pytest.mark.parametrize("changes, names", [
    (dict(unit_um=29.5), "lower capacitor"),
    (dict(columns=2, ratio=(1,), dummy_ring=True, rows=3, unit_count=0), "unit_count"),
    (dict(ratio=(1, 1), unit_count=5, rows=5, columns=4), "cannot share a centre"),
    (dict(ratio=(1, 2), unit_count=2, rows=3, columns=5), "active grid holds"),
    (dict(ratio=(1,), unit_count=1, rows=1, columns=2), "no room for them"),
])
def test_stacked_rejects(changes, names):
    parameters = dict(name="m", unit_um=8.0, ratio=(1, 2), unit_count=3, rows=3, columns=5, stacked=True)
    parameters.update(changes)
    with pytest.raises(LayoutError) as error:
        MimArray(**parameters).validate()
    assert names in str(error.value)


def _region(cell, layer):
    return db.Region([db.Box(box.x0, box.y0, box.x1, box.y1) for name, box in cell.shapes if name == layer]).merged()


@pytest.mark.parametrize("generator", STACKED, ids=lambda generator: generator.name)
def test_upper_capacitor_rules(generator):
    cell = generator.layout()
    upper, lower, metal4 = _region(cell, "mimcap2"), _region(cell, "mimcap"), _region(cell, "m4")
    contacts = _region(cell, "mimcc") + _region(cell, "via3")

    # metal4 encloses each upper capacitor by 0.14 um
    assert (upper.sized(mimarray.STACK_ENCLOSURE) - metal4).is_empty()

    # no via3 under an upper capacitor or within 0.08 um of one
    assert (contacts & upper.sized(80)).is_empty()

    # plates 1.2 um apart, and metal4 that holds no upper capacitor 1.34 um from every one
    plates = list(metal4.each())
    gaps = [db.Region(a).separation_check(db.Region(b), 1200).count() for i, a in enumerate(plates)
            for b in plates[i + 1:]]
    print(f"{generator.name}: {len(plates)} metal4 pieces, {len(list(upper.each()))} upper capacitors")
    assert not any(gaps)
    for plate in plates:
        own = upper & db.Region(plate)
        others = upper - own
        outside = db.Region(plate) - own.sized(mimarray.STACK_ENCLOSURE)
        assert outside.separation_check(others, 1340).is_empty()

    # each lower capacitor holds the upper one and its contact strip
    assert (upper - lower).is_empty()


def test_stacked_unit_capacitance_in_sizing():
    width, length = sweep.by_name("mim_cramp").unit_nm()
    assert length - width == mimarray.STACK_TAB
    area_cap, growth = sizing.MIM_CORNERS["typical"]
    unit = sizing.CRAMP_UNIT_UM
    hand = area_cap * ((unit + growth) * (unit + 0.72 + growth) + (unit + growth) ** 2)
    assert sizing.stacked_unit_f(unit) * 1e15 == pytest.approx(hand * 1e15, rel=1e-12, abs=0)
    assert sizing.size().cramp_units in (20, 30)


# kit value against the mim bench

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/ngspice")


def kit_parameter(path: Path, name: str) -> float:
    """A numeric .param of a kit model file, with its SPICE scale suffix."""
    text = path.read_text()
    found = re.findall(rf"^\+?\s*{name}\s*=\s*'?([-+0-9.eE]+)(u?)'?", text, re.M)
    if len(found) != 1:
        raise ValueError(f"{path}: {name} is set {len(found)} times")
    value, suffix = found[0]
    return float(value) * (1e-6 if suffix == "u" else 1.0)


def kit_stacked_unit_f(width_um: float, length_um: float) -> float:
    """Lower cap_mim_m3_1 of width x length and upper cap_mim_m3_2 of width x width, by the kit's formula."""
    corner = KIT / "r+c/res_typical__cap_typical__lin.spice"
    area_cap, perimeter_cap = kit_parameter(corner, "camimc"), kit_parameter(corner, "cpmimc")
    models = KIT / "sky130_fd_pr__model__r+c.model.spice"
    tolerances = KIT / "r+c/res_typical__cap_typical.spice"
    total = 0.0
    for layer, (w, l) in (("m3", (width_um, length_um)), ("m4", (width_um, width_um))):
        grow = (kit_parameter(models, f"{layer}_dw") + kit_parameter(tolerances, f"tol_{layer}")) * 1e6
        total += area_cap * (w + grow) * (l + grow) + perimeter_cap * 2 * (w + l + 2 * grow)
    return total


COMBINED_CAP = KIT.parent / "combined/continuous/parameters_cap_nom.spice"


def combined_nominal(name: str, path: Path = COMBINED_CAP) -> float:
    """The nominal value of a cap parameter of the kit's combined models, which the benches load."""
    found = re.findall(rf"^\.param {name} = \{{([-+0-9.eE]+)\+corner_factor", path.read_text(), re.M)
    if len(found) != 1:
        raise ValueError(f"{path}: {name} is set {len(found)} times")
    return float(found[0])


def combined_stacked_unit_f(width_um: float, length_um: float) -> float:
    """The same unit by the combined models: area capacitance over each side grown by sw_cap_mim_dw."""
    area_cap, grow = combined_nominal("sw_cap_mim_ca"), combined_nominal("sw_cap_mim_dw") * 1e6
    return area_cap * ((width_um + grow) * (length_um + grow) + (width_um + grow) ** 2)


def test_combined_nominal_reader(tmp_path):
    path = tmp_path / "cap.spice"
    path.write_text(".param sw_cap_mim_ca = {2e-15+corner_factor*0.0} + x\n"
                    ".param sw_cap_mim_dw = {1.5e-07}\n")
    assert combined_nominal("sw_cap_mim_ca", path) == 2e-15
    with pytest.raises(ValueError, match="set 0 times"):
        combined_nominal("sw_cap_mim_dw", path)


def test_kit_parameter_reader(tmp_path):
    path = tmp_path / "kit.spice"
    path.write_text(".param\n+ camimc=  2.00e-15  ; area\n+ m3_dw = -0.025u\n+ twice = 1\n+ twice = 2\n")
    assert kit_parameter(path, "camimc") == 2e-15
    assert kit_parameter(path, "m3_dw") == pytest.approx(-0.025e-6)
    with pytest.raises(ValueError, match="set 2 times"):
        kit_parameter(path, "twice")
    with pytest.raises(ValueError, match="set 0 times"):
        kit_parameter(path, "cpmimc")


@pytest.fixture(scope="module")
def mim_bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mim_bench")
    return decks.run(folder, Path("benches/mim.sp").read_text(), "mim", MIM_CELLS)


@pytest.mark.parametrize("cell, figure", [("mim_stack_sheet", "stack_unit_pf"), ("mim_cramp", "cramp_unit_pf")])
def test_stacked_unit_against_the_kit(mim_bench, cell, figure):
    width, length = sweep.by_name(cell).unit_nm()
    hand = kit_stacked_unit_f(width / 1000, length / 1000)
    bench = decks.single(mim_bench, figure) * 1e-12
    print(f"{cell}: {bench * 1e15:.2f} fF a unit in the mim bench, {hand * 1e15:.2f} fF by the kit's formula")

    combined = combined_stacked_unit_f(width / 1000, length / 1000)
    print(f"{cell}: {combined * 1e15:.2f} fF by the combined models' formula")

    # a missing upper plate would read about half
    assert abs(bench / hand - 1) < 0.005
    assert abs(bench / combined - 1) < 1e-4


def test_sizing_unit_is_the_combined_models():
    unit = sizing.CRAMP_UNIT_UM
    combined = combined_stacked_unit_f(unit, unit + mimarray.STACK_TAB / 1000)
    assert abs(sizing.stacked_unit_f(unit) / combined - 1) < 1e-9


# check of both layers

@pytest.fixture(scope="module")
def stacked_gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stacked")
    generator = MimArray("mim_stack_check", unit_um=8.0, ratio=(1, 2), unit_count=3, rows=3, columns=5,
                         stacked=True)
    return magic.run(generator.layout(), folder / "magic", port_order=generator.ports())


def test_both_layers_are_centred(stacked_gds):
    report = geometry.check_mim(stacked_gds, layers=("capm", "capm2"))
    assert report.groups == {"T1 on capm": 3, "T2 on capm": 6, "T1 on capm2": 3, "T2 on capm2": 6}
    assert report.problems == []


def test_lower_layer_alone_keeps_plain_names(stacked_gds):
    assert geometry.check_mim(stacked_gds).groups == {"T1": 3, "T2": 6}


@pytest.mark.parametrize("dx, fails", [(15, True), (-15, True), (5, False), (-5, False)])
def test_one_upper_capacitor_shifted(stacked_gds, tmp_path, dx, fails):
    shifted = tmp_path / "shifted.gds"
    # the third capm2 polygon of the lowest row is the middle column's, a T1 unit
    shift_polygon(stacked_gds, shifted, CAPM2, 2, dx)
    report = geometry.check_mim(shifted, layers=("capm", "capm2"))
    print(report.problems)
    assert report.worst_pair_nm == pytest.approx(abs(dx) * (1 - 2 / 9), abs=0.6)
    assert bool(report.problems) is fails
    assert all("on capm2" in problem for problem in report.problems)


@pytest.mark.parametrize("layer, contact, index, message", [
    (CAPM2, VIA4, 2, "group T1: 3 on capm, 2 on capm2"),
    (CAPM, VIA3, 1, "group T2: 5 on capm, 6 on capm2"),
])
def test_unit_missing_on_one_layer(stacked_gds, tmp_path, layer, contact, index, message):
    path = tmp_path / "missing.gds"
    # its contact goes with it, which would otherwise short the group to the bottom net
    remove_polygon(stacked_gds, path, layer, index, also=[contact])
    report = geometry.check_mim(path, layers=("capm", "capm2"))
    print(report.problems)
    assert message in report.problems
    assert any("its centroid lies" in problem for problem in report.problems)


def test_missing_upper_layer_fails(stacked_gds, tmp_path, capsys):
    path = tmp_path / "no_capm2.gds"
    remove_layer(stacked_gds, path, CAPM2, VIA4)
    with pytest.raises(geometry.GeometryError, match="no active MiM units on capm2"):
        geometry.check_mim(path, layers=("capm", "capm2"))
    assert cli.main(["geometry", "--mim", "--stacked", str(path)]) != 0
    assert "FAIL" in capsys.readouterr().out


@pytest.mark.parametrize("kind", ["missing", "text"])
def test_garbled_gds_fails(tmp_path, capsys, kind):
    path = tmp_path / f"{kind}.gds"
    if kind == "text":
        path.write_text("this is not a stream file\n")
    with pytest.raises(geometry.GeometryError):
        geometry.check_mim(path, layers=("capm", "capm2"))
    assert cli.main(["geometry", "--mim", "--stacked", str(path)]) != 0
    assert "FAIL" in capsys.readouterr().out


def test_unknown_layer_fails(stacked_gds):
    with pytest.raises(geometry.GeometryError, match="not a MiM layer"):
        geometry.check_mim(stacked_gds, layers=("capm", "capm3"))
