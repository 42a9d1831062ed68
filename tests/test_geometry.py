# Finger symmetry and guard ring checks

from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from tests.cases.finger_layout import ring, row
from terramp import cli
from terramp.geometry import TOLERANCE_NM, GeometryError, check_fingers, check_ring

ROOT = Path(__file__).resolve().parents[1]


def _offset_in(problems: list[str]) -> float:
    offsets = [float(match) for problem in problems for match in re.findall(r"lies ([\d.]+) nm", problem)]
    return max(offsets)


# finger pairing

def test_symmetric_row_passes(tmp_path):
    path = tmp_path / "abba.gds"
    row(path, "ABBA")

    report = check_fingers(path)

    assert report.problems == []
    assert (report.fingers, report.devices) == (4, 2)
    assert report.centre == pytest.approx((3000.0, 500.0))
    assert report.worst.offset_nm == 0.0


def test_shift_inside_tolerance_passes(tmp_path):
    path = tmp_path / "inside.gds"
    row(path, "ABBAABBA", {3: 5})

    report = check_fingers(path)

    assert report.problems == []
    assert report.worst.offset_nm == pytest.approx(3.75, abs=0.5)


def test_shift_past_tolerance_fails(tmp_path):
    path = tmp_path / "past.gds"
    row(path, "ABBAABBA", {3: 15})

    report = check_fingers(path)

    # Shifting one of eight fingers by s moves the centre by s/8, so its pair is off by 3s/4.
    assert report.worst.offset_nm == pytest.approx(11.25, abs=0.5)
    assert report.worst.offset_nm > TOLERANCE_NM
    assert report.problems
    assert _offset_in(report.problems) == pytest.approx(11.25, abs=0.1)


def test_offset_against_hand_calculation(tmp_path):
    path = tmp_path / "hand.gds"
    centres = row(path, "ABBA", {0: 30})
    assert centres == [30, 2000, 4000, 6000]

    # work out the centre
    centre = (30 + 2000 + 4000 + 6000) / 4
    assert centre == 3007.5

    # mirror each finger through it
    # A: 30 maps to 2 * 3007.5 - 30 = 5985, which is 15 nm short of 6000
    # B: 2000 maps to 6015 - 2000 = 4015, which is 15 nm past 4000
    expected = 15.0
    assert abs((2 * centre - 30) - 6000) == expected
    assert abs((2 * centre - 2000) - 4000) == expected

    report = check_fingers(path)

    assert report.centre[0] == pytest.approx(centre, abs=0.5)
    assert report.worst.offset_nm == pytest.approx(expected, abs=0.5)
    assert [pair.offset_nm for pair in report.pairs] == pytest.approx([expected] * 4, abs=0.5)
    assert report.problems


@pytest.mark.parametrize("shifts", [{0: 5, 1: 25}, {0: 25, 1: 5}])
def test_unequal_offsets_report_the_greater(tmp_path, shifts):
    path = tmp_path / "unequal.gds"
    centres = row(path, "ABBAABBA", shifts)

    report = check_fingers(path)

    # The centre moves by 30/8 nm, so the pair of the 25 nm finger is off by 25 - 7.5 nm
    # and the pair of the 5 nm finger by 7.5 - 5 nm.
    worst = report.worst
    assert worst.offset_nm == pytest.approx(17.5, abs=0.5)
    far = centres[max(shifts, key=shifts.get)]
    assert far in (worst.finger[0], worst.partner[0])
    assert report.problems
    assert _offset_in(report.problems) == pytest.approx(17.5, abs=0.1)


@pytest.mark.parametrize("shifts", [{0: 5, 1: 10}, {0: 10, 1: 5}])
def test_unequal_offsets_inside_tolerance_pass(tmp_path, shifts):
    path = tmp_path / "unequal.gds"
    row(path, "ABBAABBA", shifts)

    report = check_fingers(path)

    # The centre moves by 15/8 nm, so the pair of the 10 nm finger is off by 10 - 3.75 nm.
    assert report.problems == []
    assert report.worst.offset_nm == pytest.approx(6.25, abs=0.5)


def test_no_fingers_is_an_error(tmp_path):
    path = tmp_path / "ring_only.gds"
    ring(path, devices="")

    with pytest.raises(GeometryError, match="no fingers"):
        check_fingers(path)


# unreadable input

def _garbled(tmp_path, kind):
    path = tmp_path / f"{kind}.gds"
    if kind == "text":
        path.write_text("this is not a stream file\n")
    elif kind == "random":
        path.write_bytes(os.urandom(1024))
    return path


@pytest.mark.parametrize("kind", ["missing", "text", "random"])
def test_bad_gds_is_an_error(tmp_path, capsys, kind):
    path = _garbled(tmp_path, kind)

    with pytest.raises(GeometryError):
        check_fingers(path)
    with pytest.raises(GeometryError):
        check_ring(path)

    assert cli.main(["geometry", "--fingers", str(path)]) != 0
    assert "FAIL" in capsys.readouterr().out


# guard ring

def test_closed_ring_passes(tmp_path):
    path = tmp_path / "ring.gds"
    ring(path)

    report = check_ring(path)

    assert report.rings == 1
    assert report.problems == []


def test_ring_with_gap_fails(tmp_path):
    path = tmp_path / "gap.gds"
    ring(path, gap_nm=5)

    report = check_ring(path)

    assert report.rings == 0
    assert report.problems


def test_open_metal_loop_fails(tmp_path):
    path = tmp_path / "open_m1.gds"
    ring(path, gap_nm=5, gap_layers=("m1",))

    report = check_ring(path)

    assert report.rings == 1
    assert any("m1" in problem for problem in report.problems)


def test_side_without_contacts_fails(tmp_path):
    path = tmp_path / "three_sides.gds"
    ring(path, contact_sides=("bottom", "top", "left"))

    report = check_ring(path)

    assert report.problems == ["the right side of the tap ring has no contacts"]


def test_missing_ring_fails(tmp_path):
    path = tmp_path / "bare.gds"
    row(path, "ABBA")

    report = check_ring(path)

    assert report.rings == 0
    assert report.problems


# command line

def test_cli_fails_on_offset(tmp_path):
    path = tmp_path / "past.gds"
    row(path, "ABBAABBA", {3: 15})
    search = [str(ROOT), os.environ.get("PYTHONPATH", "")]
    environment = dict(os.environ, PYTHONPATH=os.pathsep.join(filter(None, search)))

    result = subprocess.run([sys.executable, "-m", "terramp", "geometry", "--fingers", str(path)],
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)

    assert result.returncode == 1
    assert "FAIL" in result.stdout
