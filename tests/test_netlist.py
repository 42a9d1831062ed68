# Netlist reader

from pathlib import Path

import pytest

from terramp import netlist
from terramp.netlist import NetlistError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "netlist"
SPICE = ROOT / "build" / "spice"
CELLS = {"diffpair_plvt_ota", "res_rbias", "mirror_plvt_pwll", "res_biasgen"}


def by_name(items):
    return {item.name: item for item in items}


def test_reads_every_kind():
    read = netlist.read(CASES / "kinds.spice", cells=CELLS)
    devices = by_name(read.devices)
    print(f"{read.name}: {len(read.devices)} devices, {len(read.instances)} instances")
    assert read.name == "kinds"
    assert read.ports == ("VDD", "VSS", "IN", "OUT")
    assert list(devices) == ["XMN", "XMNL", "XMP", "XMPL", "XCC"]
    assert [(d.model, d.kind) for d in read.devices] == [
        ("sky130_fd_pr__nfet_01v8", "nfet"),
        ("sky130_fd_pr__nfet_01v8_lvt", "nfet"),
        ("sky130_fd_pr__pfet_01v8", "pfet"),
        ("sky130_fd_pr__pfet_01v8_lvt", "pfet"),
        ("sky130_fd_pr__cap_mim_m3_1", "mim"),
    ]
    assert devices["XMN"].terminals == {"D": "OUT", "G": "IN", "S": "VSS", "B": "VSS"}
    assert (devices["XMN"].w_um, devices["XMN"].l_um, devices["XMN"].fingers, devices["XMN"].line) == (0.42, 0.15, 1, 8)
    assert devices["XCC"].terminals == {"C0": "OUT", "C1": "VSS"}
    assert (devices["XCC"].w_um, devices["XCC"].l_um, devices["XCC"].fingers, devices["XCC"].line) == (15, 10, 2, 17)
    assert read.instances == (netlist.Instance("XPAIR", "diffpair_plvt_ota", ("OUT", "IN", "VDD"), 18),)


def test_finger_count():
    device = by_name(netlist.read(CASES / "kinds.spice", cells=CELLS).devices)["XMP"]
    assert (device.w_um, device.l_um, device.fingers) == (12, 4, 12)


def test_lengths_with_units():
    devices = by_name(netlist.read(CASES / "kinds.spice", cells=CELLS).devices)
    assert (devices["XMNL"].w_um, devices["XMNL"].l_um) == (1.26, 0.15)
    assert (devices["XMPL"].w_um, devices["XMPL"].l_um) == (1.5, 2)


def test_continuation_lines():
    device = by_name(netlist.read(CASES / "kinds.spice", cells=CELLS).devices)["XMPL"]
    assert device.terminals == {"D": "OUT", "G": "IN", "S": "VDD", "B": "VDD"}
    assert device.line == 12


def test_names_a_subcircuit():
    read = netlist.read(CASES / "kinds.spice", subckt="helper")
    assert (read.name, read.ports, [d.name for d in read.devices]) == ("helper", ("A", "B"), ["XMH"])


def test_any_subcell_without_a_cell_list():
    read = netlist.read(CASES / "kinds.spice")
    assert [i.cell for i in read.instances] == ["diffpair_plvt_ota"]


def test_smallest_accepted_values():
    device = netlist.read(CASES / "limits.spice").devices[0]
    assert (device.w_um, device.l_um, device.fingers) == (0.01, 0.01, 1)
    assert netlist.read(CASES / "limits.spice").devices[1].fingers == 1


@pytest.mark.parametrize("case, number, reason", [
    ("garbled_quote", 2, "garbled"),
    ("garbled_token", 2, "'stray' stands among the parameters"),
    ("garbled_equals", 2, "garbled"),
    ("unknown_kit", 2, "unknown model sky130_fd_pr__nfet_g5v0d10v5"),
    ("unknown_cell", 2, "unknown model mystery_cell"),
    ("multiplier", 2, "m=2"),
    ("mult", 2, "mult=2"),
    ("instance_multiplier", 2, "m=2"),
    ("mos_nodes", 2, "nfet takes 4 nodes, the line has 3"),
    ("mim_nodes", 2, "mim takes 2 nodes, the line has 3"),
    ("no_length", 2, "no L="),
    ("no_width", 2, "no W="),
    ("expression", 2, "W='2*0.5' is not a plain number"),
    ("metres", 2, "W=2e-6 is under 0.01 um"),
    ("under_limit", 2, "L=9n is under 0.01 um"),
    ("no_fingers", 2, "nf=0"),
    ("twice", 2, "w is given twice"),
    ("resistor", 2, "R element cannot be placed"),
    ("control", 2, "control line"),
    ("missing_ends", 1, "no .ends"),
    ("nested", 3, "no .ends before this line"),
    ("leading", 1, "continuation with no line before it"),
    ("same", 3, "second element named XM1"),
])
def test_refuses(case, number, reason):
    path = CASES / f"{case}.spice"
    quoted = path.read_text().splitlines()[number - 1]
    with pytest.raises(NetlistError) as error:
        netlist.read(path, cells=CELLS)
    message = str(error.value)
    print(message)
    assert message.startswith(f"{path} line {number}: ")
    assert reason in message
    assert f"'{quoted}'" in message


def test_refuses_a_missing_file(tmp_path):
    path = tmp_path / "absent.spice"
    with pytest.raises(NetlistError, match="absent.spice: cannot read"):
        netlist.read(path)


def test_refuses_a_missing_subcircuit():
    with pytest.raises(NetlistError, match=r"kinds.spice: no .subckt absent"):
        netlist.read(CASES / "kinds.spice", subckt="absent")


def test_refuses_a_subcell_not_listed():
    with pytest.raises(NetlistError, match="line 18: unknown model diffpair_plvt_ota"):
        netlist.read(CASES / "kinds.spice", cells={"res_rbias"})


def test_reads_the_block_netlists():
    missing = [name for name in ("pwm_core", "biasgen", "pump") if not (SPICE / f"{name}.spice").is_file()]
    if missing:
        pytest.fail(f"no {', '.join(missing)} in {SPICE}: run make netlists first")

    # Check pwm_core
    core = netlist.read(SPICE / "pwm_core.spice", cells=CELLS)
    capacitor = by_name(core.devices)["XCC"]
    print(f"pwm_core: {len(core.devices)} devices, {[i.cell for i in core.instances]}")
    assert (capacitor.kind, capacitor.w_um, capacitor.l_um, capacitor.fingers) == ("mim", 15, 15, 1)
    assert capacitor.terminals == {"C0": "X", "C1": "OTAOUT"}
    assert by_name(core.instances)["XPAIR"].nets == ("D1", "X", "VR", "VCONT", "TAIL", "VDD")
    assert {i.cell for i in core.instances} == {"diffpair_plvt_ota", "res_rbias", "mirror_plvt_pwll"}

    # Check pump
    pump = netlist.read(SPICE / "pump.spice", cells=CELLS)
    tail = by_name(pump.devices)["XMBT"]
    print(f"pump: {len(pump.devices)} devices, XMBT W {tail.w_um} nf {tail.fingers}")
    assert (tail.kind, tail.model, tail.w_um, tail.l_um, tail.fingers) == ("pfet", "sky130_fd_pr__pfet_01v8", 12, 4, 12)
    assert pump.instances == ()

    # Check biasgen
    bias = netlist.read(SPICE / "biasgen.spice", cells=CELLS)
    print(f"biasgen: {len(bias.devices)} devices, {[i.cell for i in bias.instances]}")
    assert len(bias.devices) == 24
    assert [i.cell for i in bias.instances] == ["res_biasgen"]
