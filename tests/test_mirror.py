# Mirror netlist and placement

import os
import re
from collections import Counter
from pathlib import Path

import pytest

from terramp import sweep
from terramp.layout import centroid
from terramp.layout import rules
from terramp.primitives.mirror import Mirror

PDK_MODELS = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A/libs.tech/combined/continuous/models_fet.spice")


def test_subcircuit_repeats_devices_and_leaves_out_dummies():
    generator = Mirror("m", "pfet_01v8_lvt", 20.0, 8.0, ratio=(1, 1, 1), unit_fingers=10, rows=2)
    text = generator.subcircuit().text()
    assert " m=" not in text and "mult" not in text
    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    drains = Counter(device[1] for device in devices)
    assert drains == {"IN": 10, "OUT1": 10, "OUT2": 10}
    for device in devices:
        assert device[5] == "sky130_fd_pr__pfet_01v8_lvt"
        assert device[6:] == ["w=20", "l=8"]
    assert text.splitlines()[1] == ".subckt m IN OUT1 OUT2 S B"


def test_mirror_without_diode_brings_the_gate_out():
    generator = Mirror("m", "pfet_01v8_lvt", 20.0, 20.0, ratio=(1, 1, 1), unit_fingers=4, rows=2, diode=False)
    text = generator.subcircuit().text()
    assert text.splitlines()[1] == ".subckt m IN OUT1 OUT2 G S B"
    devices = [line.split() for line in text.splitlines() if line.startswith("X") and line.split()[1] != "B"]
    assert Counter(device[1] for device in devices) == {"IN": 4, "OUT1": 4, "OUT2": 4}
    assert all(device[2] == "G" and device[3] == "S" for device in devices)
    assert generator.layout().ports and {port.name for port in generator.layout().ports} == set(generator.ports())


def test_diode_flag_must_be_a_bool():
    with pytest.raises(Exception, match="diode"):
        Mirror("m", "pfet_01v8_lvt", 20.0, 20.0, ratio=(1, 1), unit_fingers=2, diode=1).validate()


@pytest.mark.parametrize("counts, rows", [
    ({"A": 2, "B": 8}, 1), ({"A": 10, "B": 10, "C": 10}, 2), ({"A": 3, "B": 6}, 3), ({"A": 1, "B": 4}, 1),
])
def test_placement_is_point_symmetric(counts, rows):
    grid = centroid.place(counts, rows)
    flat = [slot for row in grid for slot in row]
    assert Counter(slot.device for slot in flat) == counts
    for index, slot in enumerate(flat):
        partner = flat[len(flat) - 1 - index]
        assert partner.device == slot.device


def test_sweep_names_are_unique_and_listed_in_signoff():
    names = [generator.name for generator in sweep.PRIMITIVES]
    assert len(names) == len(set(names))
    config = Path("signoff/primitives.toml").read_text()
    listed = re.findall(r'"([a-z0-9_]+)"', config.split("[library]")[1].split("layout")[0])
    assert sorted(listed) == sorted(names)


def test_most_fingers_instance_is_the_fault_target():
    mirrors = [g for g in sweep.PRIMITIVES if isinstance(g, Mirror)]
    most = max(mirrors, key=lambda g: sum(g.ratio) * g.unit_fingers)
    assert most.name == "mirror_plvt_pwll"
    assert "mirror_plvt_pwll" in Path("tests/faults/mirror_finger_shift.patch").read_text()


def test_bins_match_kit_models():
    if not PDK_MODELS.is_file():
        pytest.fail(f"the kit's model file {PDK_MODELS} is missing")
    text = PDK_MODELS.read_text()
    for device in rules.MOSFETS.values():
        block = re.search(rf"\.subckt\s+{device.model}\s.*?\.ends", text, re.S)
        assert block, device.name
        bins = [tuple(float(value) * 1e9 for value in match.groups()) for match in re.finditer(
            r"lmin\s*=\s*(\S+)\s+lmax\s*=\s*(\S+)\s+wmin\s*=\s*(\S+)\s*\n?\+?\s*wmax\s*=\s*(\S+)", block.group(0))]
        assert round(min(b[0] for b in bins)) == device.l_min
        assert max(b[1] for b in bins) >= device.l_max
        assert round(min(b[2] for b in bins)) == device.w_min
        assert max(b[3] for b in bins) >= device.w_max
