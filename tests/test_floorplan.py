# Floorplan of the pwll top cell

from pathlib import Path

import pytest

from terramp import floorplan
from terramp.floorplan import GAP_UM, EDGE_UM, FloorplanError, Footprint

ROOT = Path(__file__).resolve().parents[1]

PORTS = {
    "comparator": ["INP", "INN", "ICN", "ICP", "RESET", "B", "VDD", "VSS"],
    "pwm_core": ["VCONT", "IBOTA", "OTAOUT", "GATE", "OVERRIDE", "ICONST", "PGATE", "IRAMP", "ICONV", "VDD", "VSS"],
    "ramp_trim": ["T", "VSS"],
    "ring_ptap_small": ["D", "G", "S", "B"],
    "mim_cramp": ["T1", "T2", "VSS"],
    "pd_logic": ["REFCLK", "B", "OVERRIDE", "FB", "UPON", "UPOFF", "DNON", "DNOFF", "DISCH", "CONVRST", "COMPRST",
                 "UPQ", "DNQ", "BUPON", "BUPOFF", "BDNON", "BDNOFF", "VDD", "VSS"],
    "mim_cp": ["T1", "VSS"],
    "pump": ["VCONT", "PGATE", "IFLOOR", "UPON", "UPOFF", "DNON", "DNOFF", "BUPON", "BUPOFF", "BDNON", "BDNOFF",
             "VDD", "VSS"],
    "biasgen": ["ICN", "ICP", "IOTA", "IFLOOR", "VDD", "VSS"],
}


def stand_ins(**sizes):
    """Footprints of round sizes, every port at the box's lower-left corner but the ramp nodes."""
    boxes = {"comparator": (50, 80), "pwm_core": (200, 80), "ramp_trim": (5, 4), "ring_ptap_small": (4, 3),
             "mim_cramp": (100, 110), "pd_logic": (90, 60), "mim_cp": (120, 90), "pump": (110, 40),
             "biasgen": (80, 45)}
    boxes.update(sizes)
    prints = {cell: Footprint(cell, *boxes[cell], {port: (0.0, 0.0) for port in ports})
              for cell, ports in PORTS.items()}
    prints["pwm_core"].ports.update(IRAMP=(40.0, 70.0), ICONV=(60.0, 70.0))
    prints["mim_cramp"].ports.update(T1=(0.0, 100.0), T2=(0.0, 0.0))
    return prints


def nets():
    maps = {
        "XBIAS": dict(zip(PORTS["biasgen"], ["ICN", "ICP", "IOTA", "IFLOOR", "VDD", "VSS"])),
        "XCORE": dict(zip(PORTS["pwm_core"], ["VCONT", "IOTA", "GATE", "GATE", "OVERRIDE", "ICONST", "PGATE",
                                              "RAMP_INT", "RAMP", "VDD", "VSS"])),
        "XCMP": dict(zip(PORTS["comparator"], ["RAMP_INT", "VREF", "ICN", "ICP", "COMPRST", "B", "VDD", "VSS"])),
        "XPD": dict(zip(PORTS["pd_logic"], ["REFCLK", "B", "OVERRIDE", "FB", "UPON", "UPOFF", "DNON", "DNOFF",
                                            "DISCH", "CONVRST", "COMPRST", "UPQ", "DNQ", "BUPON", "BUPOFF",
                                            "BDNON", "BDNOFF", "VDD", "VSS"])),
        "XPUMP": dict(zip(PORTS["pump"], ["VCONT", "PGATE", "IFLOOR", "UPON", "UPOFF", "DNON", "DNOFF", "BUPON",
                                          "BUPOFF", "BDNON", "BDNOFF", "VDD", "VSS"])),
        "XCRAMP": {"T1": "RAMP_INT", "T2": "RAMP", "VSS": "VSS"},
        "XCP": {"T1": "VCONT", "VSS": "VSS"},
        "XTRIM": {"T": "RAMP_INT", "VSS": "VSS"},
    }
    for instance, terminals in floorplan.SWITCHES.items():
        maps[instance] = dict(zip(("D", "G", "S"), terminals))
    return maps


def by_hand(prints):
    # lower row: pwm_core and pd_logic; upper row: comparator, the Cramp as drawn or turned a
    # quarter, whichever gives the smaller box, and Cp raised by the strip of small parts
    lower_width = prints["pwm_core"].width + GAP_UM + prints["pd_logic"].width
    lower_height = max(prints["pwm_core"].height, prints["pd_logic"].height)
    strip = 4 + GAP_UM
    boxes = []
    for across, up in ((prints["mim_cramp"].height, prints["mim_cramp"].width),
                       (prints["mim_cramp"].width, prints["mim_cramp"].height)):
        upper_width = prints["comparator"].width + GAP_UM + across + GAP_UM + prints["mim_cp"].width
        upper_height = max(up, prints["comparator"].height + strip, prints["mim_cp"].height + strip)
        width = max(lower_width, upper_width) + 2 * EDGE_UM
        height = lower_height + GAP_UM + upper_height + 2 * EDGE_UM
        boxes.append((width, height))
    return min(boxes, key=lambda box: box[0] * box[1])


def test_box_against_hand_calculation():
    prints = stand_ins()
    plan = floorplan.arrange(prints, nets())
    width, height = by_hand(prints)
    print(f"floorplan {plan.width:.1f} x {plan.height:.1f} um, by hand {width:.1f} x {height:.1f} um")
    assert (plan.width, plan.height) == pytest.approx((width, height), abs=1e-6)
    assert plan.area == pytest.approx(width * height)


@pytest.mark.parametrize("sizes", [{"pd_logic": (300, 60)}, {"mim_cp": (260, 90)}, {"pd_logic": (90, 130)},
                                   {"mim_cramp": (180, 110)}],
                         ids=["lower row wider", "upper row wider", "pd_logic taller", "Cramp taller"])
def test_the_wider_row_and_the_taller_cells_set_the_box(sizes):
    prints = stand_ins(**sizes)
    plan = floorplan.arrange(prints, nets())
    assert (plan.width, plan.height) == pytest.approx(by_hand(prints))


def test_cells_do_not_overlap_and_the_pump_and_biasgen_sit_under_cp():
    plan = floorplan.arrange(stand_ins(), nets())
    cp = plan.by_instance("XCP").box
    for name in ("XPUMP", "XBIAS"):
        box = plan.by_instance(name).box
        assert cp[0] <= box[0] and box[2] <= cp[2] and cp[1] <= box[1] and box[3] <= cp[3]
    assert plan.by_instance("XCRAMP").orientation in ("R0", "R90")
    core = plan.by_instance("XCORE")
    assert core.orientation in ("M0", "R180")


def test_overlapping_cells_fail():
    plan = floorplan.arrange(stand_ins(), nets())
    plan.by_instance("XCMP").x = plan.by_instance("XCRAMP").x
    with pytest.raises(FloorplanError, match="XCRAMP and XCMP overlap|XCMP and XCRAMP overlap"):
        floorplan._check_overlaps(plan)


@pytest.mark.parametrize("sizes", [{"pump": (121, 40)}, {"pump": (110, 45.1)}],
                         ids=["pump too wide", "pump and biasgen too tall"])
def test_cells_just_past_cp_fail(sizes):
    with pytest.raises(FloorplanError, match="do not fit under mim_cp"):
        floorplan.arrange(stand_ins(**sizes), nets())


def test_cells_that_just_fit_under_cp_pass():
    floorplan.arrange(stand_ins(pump=(120, 45)), nets())


def test_ramp_wires_are_routed_at_the_longer_length():
    plan = floorplan.arrange(stand_ins(), nets())
    wires = dict(floorplan.ramp_wires(plan))
    (x1, y1), (x2, y2) = plan.by_instance("XCORE").port("IRAMP"), plan.by_instance("XCRAMP").port("T1")
    assert wires["RAMP_INT"] == pytest.approx(abs(x2 - x1) + abs(y2 - y1))
    text = floorplan.report(plan, plan, "stand-ins")
    routed = max(wires.values())
    assert f"{routed:>12.1f} metal4" in text
    print(text)


@pytest.mark.parametrize("outputs", [((40.0, 70.0), (160.0, 70.0)), ((160.0, 70.0), (40.0, 70.0))],
                         ids=["RAMP longer", "RAMP_INT longer"])
def test_of_two_mirror_turns_the_shorter_ramp_wires_win(outputs):
    prints = stand_ins()
    prints["pwm_core"].ports.update(IRAMP=outputs[0], ICONV=outputs[1])
    plans = [floorplan._arrange(prints, nets(), turn) for turn in ("M0", "R180")]
    longest = [max(length for _, length in floorplan.ramp_wires(plan)) for plan in plans]
    assert longest[0] != pytest.approx(longest[1])
    chosen = floorplan.arrange(prints, nets())
    assert max(length for _, length in floorplan.ramp_wires(chosen)) == pytest.approx(min(longest))


def test_oriented_turns_the_box_and_its_ports():
    footprint = Footprint("cell", 10.0, 4.0, {"A": (1.0, 0.0), "B": (10.0, 4.0)})
    turned = floorplan.oriented(footprint, "R90")
    assert (turned.width, turned.height) == (4.0, 10.0)
    assert turned.ports == {"A": (4.0, 1.0), "B": (0.0, 10.0)}
    upside = floorplan.oriented(footprint, "M0")
    assert upside.ports == {"A": (1.0, 4.0), "B": (10.0, 0.0)}
    with pytest.raises(FloorplanError, match="orientation 'R45'"):
        floorplan.oriented(footprint, "R45")


def test_scaled_keeps_the_aspect_and_refuses_no_area():
    footprint = Footprint("cell", 20.0, 10.0, {"A": (20.0, 10.0)})
    half = floorplan.scaled(footprint, 50.0)
    assert (half.width, half.height, half.area) == pytest.approx((10.0, 5.0, 50.0))
    assert half.ports["A"] == pytest.approx((10.0, 5.0))
    assert not half.drawn
    with pytest.raises(FloorplanError, match="cannot be drawn"):
        floorplan.scaled(footprint, 0.0)


def test_entries_scale_only_cells_over_them():
    prints = stand_ins(pd_logic=(100.0, 60.01), pwm_core=(150.0, 100.0))
    entries = floorplan.with_entries(prints)
    assert entries["pd_logic"].area == pytest.approx(6000.0) and not entries["pd_logic"].drawn
    assert entries["pwm_core"] is prints["pwm_core"]


def test_a_net_with_one_terminal_spans_nothing():
    plan = floorplan.arrange(stand_ins(), nets())
    plan.nets["LONE"] = [("XCMP", "INP")]
    with pytest.raises(FloorplanError, match="net LONE has 1 terminal"):
        floorplan.wire_length(plan, "LONE")


def test_a_pin_that_reaches_no_cell_fails():
    maps = nets()
    maps["XPD"]["FB"] = "FBX"
    with pytest.raises(FloorplanError, match="pin FB reaches no placed cell"):
        floorplan.arrange(stand_ins(), maps)


def test_missing_or_garbled_views_fail(tmp_path):
    with pytest.raises(FloorplanError, match="no layout of pump"):
        floorplan.measure("pump", tmp_path, tmp_path)
    (tmp_path / "pump.gds").write_bytes(b"not a GDS file")
    with pytest.raises(FloorplanError, match="unreadable GDS"):
        floorplan.measure("pump", tmp_path, tmp_path)
    with pytest.raises(FloorplanError, match="no netlist of pump"):
        floorplan.subckt_ports(tmp_path / "pump.spice", "pump")
    (tmp_path / "pump.spice").write_text(".subckt pumpx A B\n.ends\n")
    with pytest.raises(FloorplanError, match="no .subckt pump line"):
        floorplan.subckt_ports(tmp_path / "pump.spice", "pump")


def test_a_port_without_a_label_fails(tmp_path):
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("pump")
    metal = layout.layer(68, 20)
    cell.shapes(metal).insert(db.Box(0, 0, 10000, 4000))
    cell.shapes(layout.layer(68, 5)).insert(db.Text("A", 1000, 2000))
    layout.write(str(tmp_path / "pump.gds"))
    (tmp_path / "pump.spice").write_text(".subckt pump A B\n.ends\n")
    with pytest.raises(FloorplanError, match="port B of pump has no label"):
        floorplan.measure("pump", tmp_path, tmp_path)
    (tmp_path / "pump.spice").write_text(".subckt pump A\n.ends\n")
    footprint = floorplan.measure("pump", tmp_path, tmp_path)
    assert (footprint.width, footprint.height, footprint.ports) == (10.0, 4.0, {"A": (1.0, 2.0)})


def test_top_netlist_without_an_instance_or_with_a_short_line_fails(tmp_path):
    for cell, ports in PORTS.items():
        (tmp_path / f"{cell}.spice").write_text(f".subckt {cell} {' '.join(ports)}\n.ends\n")
    (tmp_path / "pwll.spice").write_text(".subckt pwll VDD VSS\nXCP VCONT VSS mim_cp\n.ends\n")
    with pytest.raises(FloorplanError, match="pwll places none of XBIAS"):
        floorplan.top_nets(tmp_path)
    (tmp_path / "pwll.spice").write_text(".subckt pwll VDD VSS\nXCP VCONT mim_cp\n.ends\n")
    with pytest.raises(FloorplanError, match="XCP gives 1 nets to the 2 ports of mim_cp"):
        floorplan.top_nets(tmp_path)


def test_built_floorplan_is_drawn():
    if not (ROOT / "build/gds/pd_logic.gds").is_file():
        pytest.fail("the block cells are not built; run make blocks first")
    measured = floorplan.footprints(ROOT / "build/gds", ROOT / "build/spice")
    plan = floorplan.arrange(measured, floorplan.top_nets(ROOT / "build/spice"))
    print(f"pwll floorplan {plan.width:.1f} x {plan.height:.1f} um, {plan.area:.0f} um2")
    assert plan.area >= sum(part.footprint.area for part in plan.placed if not part.under)


def test_squared_keeps_the_area_and_moves_the_ports_with_each_side():
    footprint = Footprint("cell", 40.0, 10.0, {"A": (40.0, 10.0), "B": (20.0, 0.0)})
    square = floorplan.squared(footprint)
    assert (square.width, square.height) == pytest.approx((20.0, 20.0))
    assert square.ports["A"] == pytest.approx((20.0, 20.0)) and square.ports["B"] == pytest.approx((10.0, 0.0))
    assert not square.drawn


def test_levers_list_each_cell_over_its_entry_and_the_square_array():
    prints = stand_ins(pd_logic=(100.0, 70.0), pwm_core=(150.0, 80.0))
    rows = {row[0]: row for row in floorplan.levers(prints, nets())}
    print(rows)
    assert set(rows) == {"pd_logic", "mim_cramp square", "all of these"}
    assert rows["pd_logic"][1:3] == pytest.approx((7000.0, 6000.0))
    assert rows["all of these"][1:3] == pytest.approx((7000.0 + 11000.0, 6000.0 + 11000.0))
