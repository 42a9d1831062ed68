# Differential pair placement and checker

from collections import Counter

import pytest

from terramp import geometry
from terramp.layout import magic
from terramp.primitives.diffpair import DiffPair
from tests.cases.shift import shift_finger


def test_abba_and_longer_patterns():
    two = DiffPair("p2", "nfet_01v8", 1.0, 0.5, fingers=2).validate().grid
    four = DiffPair("p4", "nfet_01v8", 1.0, 0.5, fingers=4).validate().grid
    assert "".join(slot.device for slot in two[0]) == "ABBA"
    assert "".join(slot.device for slot in four[0]) == "ABABBABA"


def test_odd_count_per_row_uses_two_rows():
    grid = DiffPair("p3", "pfet_01v8", 2.0, 1.0, fingers=3, rows=2).validate().grid
    assert ["".join(slot.device for slot in row) for row in grid] == ["ABABAB", "BABABA"]


def test_subcircuit_has_common_source_and_no_dummies():
    text = DiffPair("p", "pfet_01v8_lvt", 4.0, 2.0, fingers=4).subcircuit().text()
    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert Counter((d[1], d[2], d[3]) for d in devices) == {
        ("D1", "G1", "S"): 4, ("D2", "G2", "S"): 4}
    assert " m=" not in text


@pytest.fixture(scope="module")
def pair_gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pair")
    generator = DiffPair("pair_shift", "nfet_01v8", 1.0, 0.5, fingers=4)
    return magic.run(generator.layout(), folder / "magic", port_order=generator.ports())


def test_built_pair_is_symmetric(pair_gds):
    report = geometry.check_fingers(pair_gds)
    assert report.fingers == 8 and report.devices == 2
    assert report.worst.offset_nm < 0.5
    assert report.problems == []


@pytest.mark.parametrize("dx", [15, -15])
def test_shift_past_tolerance_fails_both_ways(pair_gds, tmp_path, dx):
    shifted = tmp_path / "shifted.gds"
    shift_finger(pair_gds, shifted, 2, dx)
    report = geometry.check_fingers(shifted)

    # one of eight fingers moved by d leaves its pair off by d (1 - 2/8)
    assert report.worst.offset_nm == pytest.approx(abs(dx) * 0.75, abs=0.6)
    assert report.problems


@pytest.mark.parametrize("dx", [5, -5])
def test_shift_inside_tolerance_passes_both_ways(pair_gds, tmp_path, dx):
    shifted = tmp_path / "shifted.gds"
    shift_finger(pair_gds, shifted, 2, dx)
    report = geometry.check_fingers(shifted)
    assert report.worst.offset_nm == pytest.approx(abs(dx) * 0.75, abs=0.6)
    assert report.problems == []
