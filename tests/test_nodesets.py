# The lock bench's fitted nodesets: the fit, the raw reader, the checks of each operating point,
# and the committed file against the block as built

import math
import re
from pathlib import Path

import numpy as np
import pytest

from terramp import nodesets
from terramp.nodesets import NodesetError, Point
from tests import decks

LOCK = Path("benches/lock.sp")
FITTED = Path("benches/lock_nodesets.inc")


def synthetic(coefficients):
    """Samples of two nodes and one forced node that follow known coefficients exactly."""
    grid = nodesets.points()
    rows = [point.row() for point in grid]
    samples = []
    for row in rows:
        sample = {"time": 0.0}
        for name, c in coefficients.items():
            sample[name] = float(np.dot(row, c))
        samples.append(sample)
    return rows, samples


def test_fit_recovers_known_coefficients():
    known = {"v(xdut.a)": [0.1, 1.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0],
             "v(xdut.xcmp.b)": [-0.2, 0.3, 0.9, -0.05, 0.01, 0.4, 0.02, -0.07],
             "v(xdut.vcont)": [0.0, 1.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0]}
    rows, samples = synthetic(known)
    fitted = nodesets.fit(rows, samples, skip={"xdut.vcont"})
    assert set(fitted) == {"v(xdut.a)", "v(xdut.xcmp.b)"}
    for name in fitted:
        assert fitted[name] == pytest.approx(known[name], abs=1e-9)


def test_fit_skips_device_nodes_and_other_vectors():
    rows, samples = synthetic({"v(xdut.a)": [0.1, 1, 0, 0, 0, 0, 0, 0]})
    for sample in samples:
        sample["v(m.xdut.xm1.msky130_fd_pr__nfet_01v8#body)"] = 0.0
        sample["i(vdd)"] = 1e-6
    assert list(nodesets.fit(rows, samples, skip=set())) == ["v(xdut.a)"]


def test_fit_with_fewer_points_than_coefficients_fails():
    rows, samples = synthetic({"v(xdut.a)": [0.1, 1, 0, 0, 0, 0, 0, 0]})
    with pytest.raises(NodesetError, match="operating points for 8"):
        nodesets.fit(rows[:7], samples[:7], skip=set())


def test_fit_with_a_node_missing_from_one_point_fails():
    rows, samples = synthetic({"v(xdut.a)": [0.1, 1, 0, 0, 0, 0, 0, 0]})
    del samples[7]["v(xdut.a)"]
    with pytest.raises(NodesetError, match="missing"):
        nodesets.fit(rows, samples, skip=set())


def test_fit_with_a_value_that_is_not_finite_fails():
    rows, samples = synthetic({"v(xdut.a)": [0.1, 1, 0, 0, 0, 0, 0, 0]})
    samples[3]["v(xdut.a)"] = math.nan
    with pytest.raises(NodesetError, match="not finite"):
        nodesets.fit(rows, samples, skip=set())


RAW = """Title: * t
Date: now
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(xdut.a)\tvoltage
\t2\tv(xdut.b)\tvoltage
Values:
 0\t0.000000e+00
\t4.000000e-01
\t1.800000e+00

 1\t1.000000e-09
\t4.100000e-01
\t1.700000e+00
"""


def test_raw_reader_takes_the_first_point():
    assert nodesets.read_raw(RAW) == {"time": 0.0, "v(xdut.a)": 0.4, "v(xdut.b)": 1.8}


@pytest.mark.parametrize("text, message", [
    ("", "no Variables"),
    (RAW.split("Values:")[0], "no Values"),
    (RAW.replace("\t1.800000e+00\n\n 1\t1.000000e-09\n\t4.100000e-01\n\t1.700000e+00\n", ""), "values for 3"),
    (RAW.replace("4.000000e-01", "4.0e-01x"), "could not convert"),
    (RAW.replace("\t1\tv(xdut.a)\tvoltage", "\t1"), "unreadable variable"),
])
def test_raw_reader_refuses_a_missing_or_garbled_file(text, message):
    with pytest.raises(NodesetError, match=message):
        nodesets.read_raw(text)


POINT = Point("tt", 0.35, 1.7, 27)


def sane(**changes):
    values = {"v(xdut.xcore.vr)": 0.35, "v(xdut.xcmp.o1m)": 1.25, "v(xdut.xcmp.o1p)": 1.25}
    values.update({f"v(xdut.{key.replace('_', '.')})": value for key, value in changes.items()})
    return values


def test_point_with_every_check_just_inside_its_limit_passes():
    nodesets.check_point(POINT, "ok", sane(xcore_vr=0.35 + 0.0999))
    nodesets.check_point(POINT, "ok", sane(xcore_vr=0.35 - 0.0999))
    nodesets.check_point(POINT, "ok", sane(xcmp_o1m=-0.0999, xcmp_o1p=1.7 + 0.0999))
    nodesets.check_point(POINT, "ok", sane(xcmp_o1p=-0.0999, xcmp_o1m=1.7 + 0.0999))


@pytest.mark.parametrize("top", [0.35 + 0.1001, 0.35 - 0.1001, 1.3e5])
def test_point_with_rbias_top_just_past_the_limit_fails(top):
    with pytest.raises(NodesetError, match="false operating point, Rbias top"):
        nodesets.check_point(POINT, "ok", sane(xcore_vr=top))


@pytest.mark.parametrize("changes", [{"xcmp_o1m": -0.1001}, {"xcmp_o1p": -0.1001},
                                     {"xcmp_o1m": 1.8001}, {"xcmp_o1p": 1.8001}, {"xcmp_o1m": -1.06}])
def test_point_with_a_comparator_load_outside_the_supply_fails(changes):
    with pytest.raises(NodesetError, match="false operating point, v\\(xdut.xcmp.o1"):
        nodesets.check_point(POINT, "ok", sane(**changes))


def test_point_with_an_ngspice_error_fails():
    log = "Error: 9.77e+201, 2 out of range for ^\n    in line b.xdut.xcore.xrb.xr13.x0.brbody\n"
    with pytest.raises(NodesetError, match="out of range"):
        nodesets.check_point(POINT, log, sane())


def test_point_without_rbias_top_or_comparator_loads_fails():
    with pytest.raises(NodesetError, match="no v\\(xdut.xcore.vr\\)"):
        nodesets.check_point(POINT, "ok", {"v(xdut.a)": 0.35})
    values = sane()
    del values["v(xdut.xcmp.o1p)"]
    with pytest.raises(NodesetError, match="no v\\(xdut.xcmp.o1p\\)"):
        nodesets.check_point(POINT, "ok", values)


def test_process_shifts_are_the_kits():
    # the fit's process variable: the threshold shifts that each corner's parameter file sets
    import os
    folder = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/continuous")
    for section in nodesets.PROCESS:
        text = (folder / f"parameters_fet_{section}.spice").read_text()
        for index, device in ((1, "nfet_01v8"), (2, "pfet_01v8")):
            found = re.search(rf"^\.param sw_vth0_sky130_fd_pr__{device} = {{0\.0\+corner_factor\*(\S+)}}", text, re.M)
            assert found, (section, device)
            assert float(found.group(1)) == pytest.approx(nodesets.SECTIONS[section][index]), (section, device)


def test_deck_body_needs_its_control_section_and_include():
    with pytest.raises(NodesetError, match="no .control"):
        nodesets.deck_body("* t\nR1 a 0 1\n.end\n")
    with pytest.raises(NodesetError, match="no line"):
        nodesets.deck_body("* t\nR1 a 0 1\n.control\n.endc\n.end\n")
    body = nodesets.deck_body(LOCK.read_text())
    assert nodesets.INCLUDE not in body and ".control" not in body
    assert nodesets.INCLUDE in nodesets.deck_body(LOCK.read_text(), keep_include=True)


def test_forced_nodes_are_those_of_the_benchs_ic_lines():
    forced = nodesets.forced_nodes(nodesets.deck_body(LOCK.read_text()))
    assert {"xdut.vcont", "xdut.upq", "xdut.dnq", "xdut.xpd.phi", "xdut.xpd.phib", "xdut.xpd.xfu.armb"} <= forced
    # the nodesets' own lines are not .ic lines
    assert "xdut.xcore.vr" not in forced


def test_fitted_file_sets_no_node_that_the_bench_holds_by_ic():
    forced = nodesets.forced_nodes(nodesets.deck_body(LOCK.read_text()))
    names = re.findall(r"^\.nodeset v\(([^)]+)\)=", FITTED.read_text(), re.M)
    # every inner node of the block: 248 once the serpentines had 6 and 8 segments
    assert len(names) > 200
    assert not forced & set(names)


def test_fitted_nodesets_name_nets_of_the_block_as_built(tmp_path):
    # one operating point of the lock bench with the committed nodesets: a net that the
    # schematic has lost stops ngspice, and the point must be the true one
    body = LOCK.read_text().split("\n.control", 1)[0]
    deck = body + "\n.control\nalterparam tdeg = $temp\nreset\ntran 1n 4n\nmeas tran rtop find v(xdut.xcore.vr) at=2n\n.endc\n.end\n"
    from tests.test_lock_bench import BLOCK
    log = decks.run(tmp_path, deck, "op", BLOCK, params="refclk_hz=10000 ramp_load=5e-14")
    assert not re.search(r"error", log, re.I), log[-2000:]
    top = float(re.search(r"^rtop\s+=\s+(\S+)", log, re.M).group(1))
    assert top == pytest.approx(0.4, abs=0.01)
