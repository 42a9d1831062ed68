# Generator parameter validation

import pytest

from terramp import build as build_module
from terramp.layout import magic
from terramp.layout.tcl import LayoutError
from terramp.primitives.guardring import GuardRing
from terramp.primitives.mirror import Mirror


def mirror(**changes):
    parameters = dict(name="m", device="nfet_01v8", w_um=2.0, l_um=2.0, ratio=(1, 1), unit_fingers=2)
    parameters.update(changes)
    return Mirror(**parameters)


@pytest.mark.parametrize("changes, names", [
    (dict(device="nokit"), "device"),
    (dict(w_um=0.41), "w"),
    (dict(l_um=0.145), "l"),
    (dict(device="pfet_01v8_lvt", l_um=0.3), "l"),
    (dict(l_um=20.5), "l"),
    (dict(w_um=20.5), "w_um"),
    (dict(w_um=2.002), "w_um"),
    (dict(unit_fingers=0), "unit_fingers"),
    (dict(unit_fingers=1.5), "unit_fingers"),
    (dict(ratio=(1, 1), unit_fingers=3), "ratio"),
    (dict(ratio=(1, 1, 1), unit_fingers=3), "ratio"),
    (dict(ratio=(2, 1)), "ratio"),
    (dict(ratio=(1, 2, 3)), "ratio"),
    (dict(ratio=(1, 0)), "ratio"),
    (dict(ratio=(1, 2), unit_fingers=3, rows=2), "rows"),
    (dict(ratio=(1, 3), unit_fingers=1), "ratio"),
])
def test_mirror_rejects(changes, names):
    with pytest.raises(LayoutError) as error:
        mirror(**changes).validate()
    assert names in str(error.value)


def test_mirror_odd_count_on_centre_slot():
    grid = mirror(ratio=(1, 2), unit_fingers=3, rows=3).validate().grid
    assert grid[1][1].device == "IN"


def test_ring_rejects_nokit():
    with pytest.raises(LayoutError, match="kind"):
        GuardRing("r", "nokit", 2.0, 2.0).validate()


@pytest.mark.parametrize("width, height", [(0.5, 2.0), (2.0, 0.995)])
def test_ring_rejects_small_box(width, height):
    with pytest.raises(LayoutError, match="_um"):
        GuardRing("r", "ptap", width, height).validate()


def test_validation_runs_before_magic(tmp_path, monkeypatch):
    def refuse(*args, **kwargs):
        raise AssertionError("magic started before validation")

    monkeypatch.setattr(magic, "run", refuse)
    good = mirror(name="good")
    bad = mirror(name="bad", device="nokit")
    with pytest.raises(LayoutError, match="nokit"):
        build_module.build([good, bad], tmp_path, jobs=1)
    assert not (tmp_path / "gds").exists()


@pytest.mark.parametrize("changes, names", [
    (dict(device="nokit"), "device"),
    (dict(w_um=0.4), "w"),
    (dict(l_um=0.1), "l"),
    (dict(w_um=21.0), "w_um"),
    (dict(fingers=0), "fingers"),
    (dict(fingers=3), "cannot be placed in common centroid"),
    (dict(rows=0), "rows"),
    (dict(fingers=1), "cannot be placed in common centroid"),
])
def test_pair_rejects(changes, names):
    from terramp.primitives.diffpair import DiffPair

    parameters = dict(name="p", device="nfet_01v8", w_um=1.0, l_um=0.5, fingers=2)
    parameters.update(changes)
    with pytest.raises(LayoutError) as error:
        DiffPair(**parameters).validate()
    assert names in str(error.value)
