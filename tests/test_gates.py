# Gate cells, the tap cell and rows of them

from pathlib import Path

import pytest

from terramp import netlist as schematic
from terramp.blocks import cells, draw, gates
from terramp.layout.tcl import Box, Cell, LayoutError

ROOT = Path(__file__).resolve().parents[1]
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


def device(name, kind, d, g, s, w=0.42, l=0.15, model=None):
    b = "VSS" if kind == "nfet" else "VDD"
    return schematic.Device(name, model or (NFET if kind == "nfet" else PFET), kind,
                            {"D": d, "G": g, "S": s, "B": b}, w, l, 1, 1)


def nand2():
    return [device("MP1", "pfet", "Y", "A", "VDD"), device("MP2", "pfet", "Y", "B", "VDD"),
            device("MN1", "nfet", "Y", "A", "M"), device("MN2", "nfet", "M", "B", "VSS")]


def test_arrange_shares_every_diffusion():
    print("input order and chains of a nand2")
    order, n_chain, p_chain = gates.arrange("nand2", nand2())
    assert order == ["A", "B"]
    assert n_chain.nodes == ["Y", "M", "VSS"]
    assert p_chain.nodes in (["VDD", "Y", "VDD"], ["Y", "VDD", "Y"])


def test_arrange_refuses_what_it_cannot_draw():
    print("an input on two nfets, a long gate, unequal widths, a chain with no shared diffusion")
    extra = nand2() + [device("MN3", "nfet", "Y", "A", "VSS")]
    with pytest.raises(LayoutError, match="exactly one nfet"):
        gates.arrange("bad", extra)
    long = nand2()[:3] + [device("MN2", "nfet", "M", "B", "VSS", l=0.5)]
    with pytest.raises(LayoutError, match="0.15 um only"):
        gates.arrange("bad", long)
    wide = nand2()[:3] + [device("MN2", "nfet", "M", "B", "VSS", w=0.84)]
    with pytest.raises(LayoutError, match="differ in width"):
        gates.arrange("bad", wide)
    apart = nand2()[:2] + [device("MN1", "nfet", "Y", "A", "M1"), device("MN2", "nfet", "M2", "B", "VSS")]
    with pytest.raises(LayoutError, match="no input order"):
        gates.arrange("bad", apart)


def test_gate_with_two_outputs_is_refused():
    print("a gate whose chains leave two nets")
    split = [device("MP1", "pfet", "Y", "A", "VDD"), device("MN1", "nfet", "Z", "A", "VSS")]
    with pytest.raises(LayoutError, match="one output"):
        gates.draw_gate(Cell("bad"), "bad", split, {"A", "Y", "Z", "VDD", "VSS"}, 0)


def test_tracks_share_only_with_a_clear_gap():
    print("spans just clear of each other, just touching and overlapping")
    gap = 2 * gates.TRACK_HALF + 140
    assert gates.pack_tracks({"a": (0, 1000), "b": (1000 + gap, 2000)}) == {"a": 0, "b": 0}
    assert gates.pack_tracks({"a": (0, 1000), "b": (1000 + gap - 5, 2000)}) == {"a": 0, "b": 1}
    assert gates.pack_tracks({"b": (500, 2000), "a": (0, 1000)}) == {"a": 0, "b": 1}


def test_too_many_inner_nets_are_refused(tmp_path):
    print("six nets that all overlap inside one cell")
    count = 6
    lines = [".subckt crowd " + " ".join(f"I{n}" for n in range(count)) + " VDD VSS"]
    lines += [f"XA{n} I{n} N{n} VDD VSS inv1" for n in range(count)]
    lines += [f"XB{n} N{n} O{n} VDD VSS inv1" for n in range(count)]
    lines += [".ends", open(ROOT / "build/spice/inv1.spice").read()]
    (tmp_path / "crowd.spice").write_text("\n".join(lines))
    gate = gates.GateCell("crowd", str(tmp_path))
    with pytest.raises(LayoutError, match="tracks"):
        gate.drawn()


def test_tap_cell_refuses_other_devices(tmp_path):
    print("a tap cell with a pfet and one with two nfets")
    for body in ("XMC VSS VDD VSS VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1\n",
                 "XMC VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1\n"
                 "XMD VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1\n"):
        (tmp_path / "tap1.spice").write_text(".subckt tap1 VDD VSS\n" + body + ".ends\n")
        with pytest.raises(LayoutError):
            gates.TapCell(str(tmp_path)).drawn()


def test_lef_pins_hold_the_port_metal():
    print("LEF of inv1 and edgeff")
    text = gates.GateCell("inv1").lef()
    assert "SIZE 1.840 BY 4.000 ;" in text and f"SITE {gates.SITE} ;" in text
    assert "PIN VDD" in text and "USE POWER ;" in text and "USE GROUND ;" in text
    pin_a = text.split("PIN A")[1].split("END A")[0]
    assert "LAYER met1 ;" in pin_a and "LAYER li1 ;" in pin_a
    edge = gates.GateCell("edgeff").lef()
    obstructions = edge.split("  OBS")[1]
    assert "LAYER met2 ;" in obstructions, "the inner tracks of edgeff are obstructions"


def test_lef_refuses_a_port_without_metal():
    drawn = gates.Drawn(Cell("bare"), 920)
    with pytest.raises(LayoutError, match="no metal"):
        gates.lef_macro("bare", drawn, "CORE", ["A"])


def test_cell_widths_are_whole_sites():
    for maker in gates.cells():
        drawn = maker.drawn()
        print(f"{maker.name}: {drawn.width} nm")
        assert drawn.width % gates.SITE_WIDTH == 0
        assert drawn.cell.bbox().x0 >= 0 and drawn.cell.bbox().x1 <= drawn.width


def pd_block(rows):
    return draw.Block("pd_logic", rows, generators=cells.generators("res_biasgen") | {"boostdly": cells.boostdly()},
                      orientation={"XR": "90"})


def test_gate_row_must_start_and_end_with_a_tap():
    print("a row of gates without its first tap")
    rows = [["XBU"], ["XBD"], [draw.Gates(cells.DETECTOR[1:]), draw.Gates(cells.OUTPUTS)],
            [draw.Group("ntap", "VDD"), draw.Group("ptap", "VSS"), "XCD", "XR", "XT1"]]
    with pytest.raises(LayoutError, match="starts and ends with a tap"):
        pd_block(rows).validate()


def test_gate_run_past_the_tap_spacing_is_refused():
    print("the detector row with its taps before and after the flip-flops moved to the ends")
    moved = [name for name in cells.DETECTOR if name not in ("XT2", "XT3")]
    rows = [["XBU"], ["XBD"], [draw.Gates(moved[:-1] + ["XT2", "XT3", "XT5"]), draw.Gates(cells.OUTPUTS)],
            [draw.Group("ntap", "VDD"), draw.Group("ptap", "VSS"), "XCD", "XR"]]
    with pytest.raises(LayoutError, match="between taps"):
        pd_block(rows).layout()


def test_quarter_turn_by_hand():
    assert draw.quarter(Box(1, 2, 5, 10)) == Box(2, -5, 10, -1)


def test_turned_resistor_lands_where_the_drawer_wires_it():
    print("the turned res_boost of boostdly read back from its GDS")
    import klayout.db as db
    path = ROOT / "build/gds/boostdly.gds"
    if not path.is_file():
        pytest.fail("boostdly is not built; run make blocks first")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    placed = [inst for inst in top.each_inst() if inst.cell.name == "res_boost"]
    assert len(placed) == 1
    from terramp import sweep
    child = sweep.by_name("res_boost").layout()
    port = next(port for port in child.ports if port.name == "R0")
    moved = placed[0].trans * db.Box(port.box.x0, port.box.y0, port.box.x1, port.box.y1)
    turned = draw.quarter(port.box)
    shift = (moved.left - turned.x0, moved.bottom - turned.y0)
    assert (moved.right - turned.x1, moved.top - turned.y1) == shift
    print(f"R0 lands at {moved}, the turned box shifted by {shift}")


# nets of pd_logic that the closed-loop benches preset or measure, as the top cell will label them
PRESET = ("PHI", "PHIB", "UFQB", "DFQB", "UPQ", "DNQ")
INNER = ("XFU.ARM", "XFU.ARMB")


def test_preset_nets_are_labelled_and_reach_metal2():
    print("labels of the flip-flop nets in pd_logic")
    cell = cells.pd_logic().layout()
    labelled = {text: layer for text, layer, _ in cell.labels} | {port.name: port.layer for port in cell.ports}
    for net in PRESET:
        assert net in labelled, f"{net} carries no label"
        assert any(layer == "m2" for layer, _ in cell.wires[net]), f"{net} has no metal2 in pd_logic"
    for net in INNER:
        assert labelled.get(net) == "metal2", f"{net} is not labelled on metal2"


def test_preset_nets_keep_their_names_after_extraction(tmp_path):
    import subprocess
    print("signoff extract of pd_logic")
    done = subprocess.run(["signoff", "extract", "signoff/pwll.toml", "pd_logic", "--out", str(tmp_path / "log"),
                           "--to", str(tmp_path)], cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert done.returncode == 0, done.stdout + done.stderr
    words = set((tmp_path / "pd_logic.spice").read_text().lower().split())
    for net in PRESET + INNER:
        name = net.lower().replace(".", "_")
        print(f"{net}: {name}")
        assert name in words


def test_gap_columns_take_the_nearest_free_lane():
    print("two nets in one row with one gap, and a net that reaches two rows")
    left, right = draw.Placed(Box(0, 0, 10000, 5000)), draw.Placed(Box(12000, 0, 20000, 5000))
    other = draw.Placed(Box(0, 0, 20000, 5000))
    pins = {(0, "bottom"): [draw.Pin("A", 9000, 0, "bottom"), draw.Pin("B", 1000, 0, "bottom")],
            (0, "top"): [draw.Pin("A", 13000, 5000, "top"), draw.Pin("B", 2000, 5000, "top"),
                         draw.Pin("C", 15000, 5000, "top")],
            (1, "bottom"): [draw.Pin("C", 3000, 0, "bottom")], (1, "top"): []}
    reached = {"A": [(0, "bottom"), (0, "top")], "B": [(0, "bottom"), (0, "top")],
               "C": [(0, "top"), (1, "bottom")]}
    found = draw.gap_columns([[left, right], [other]], pins, reached, ["A", "B", "C"])
    lanes = list(range(10000 + draw.GAP_LANE_MARGIN, 12000 - draw.GAP_LANE_MARGIN + 1, draw.COLUMN_PITCH))
    print(f"lanes {lanes}, columns {found}")
    assert "C" not in found, "a net of two rows goes right of the rows"
    assert set(found.values()) <= set(lanes) and len(set(found.values())) == len(found)
    assert found["A"] == max(lanes) or found["B"] == min(lanes)
    print("three nets for two lanes")
    pins[(0, "bottom")].append(draw.Pin("D", 5000, 0, "bottom"))
    pins[(0, "top")].append(draw.Pin("D", 6000, 5000, "top"))
    crowded = draw.gap_columns([[left, right], [other]], pins, reached | {"D": [(0, "bottom"), (0, "top")]},
                               ["A", "B", "D"])
    assert len(lanes) == 2 and len(crowded) == 2


def overlaps(one, two):
    return one.x0 < two.x1 and two.x0 < one.x1 and one.y0 < two.y1 and two.y0 < one.y1


def test_no_via2_lies_under_a_mim_plate_but_its_own_contact():
    from terramp import sweep
    from terramp.primitives import mimarray
    print("via2 under the MiM plates of boostdly and pd_logic")
    for name in ("res_boost", "res_biasgen"):
        assert not [box for layer, box in sweep.by_name(name).layout().shapes if layer == "via2"]
    for maker in gates.cells():
        assert not [box for layer, box in maker.drawn().cell.shapes if layer == "via2"], maker.name
    for block in (cells.boostdly(), cells.pd_logic()):
        cell = block.layout()
        vias = [box for layer, box in cell.shapes if layer == "via2"]
        for capm in [box for layer, box in cell.shapes if layer == "mimcap"]:
            plate = capm.grow(mimarray.PLATE_MARGIN)
            under = [name for name, box in cell.instances if overlaps(box, plate)]
            inside = [via for via in vias if overlaps(via, plate)]
            print(f"{block.name}: plate {plate} over {', '.join(under) or 'no instance'}, {len(inside)} via2 under it")
            # the plate's own contact at its lower left corner, and nothing else
            assert len(inside) == 1
            assert inside[0].x1 < capm.x0 and inside[0].y1 < capm.y0


def test_tall_mim_of_boostdly_stands_over_the_resistor_and_sets_the_height():
    from terramp.primitives import mimarray
    cell = cells.boostdly().layout()
    capm = next(box for layer, box in cell.shapes if layer == "mimcap")
    resistor = next(box for name, box in cell.instances if name == "res_boost")
    box = cell.bbox()
    print(f"boostdly {box.width / 1000:.2f} x {box.height / 1000:.2f} um, MiM plate {capm.height / 1000:.1f} um, "
          f"resistor {resistor}")
    assert overlaps(capm, resistor)
    assert box.height <= capm.height + 2 * (mimarray.PLATE_MARGIN + draw.MARGIN) + draw.CHANNEL_GAP


def test_tall_mim_refuses_metal3_above_it():
    print("pd_logic's blanking MiM standing under both boost delays")
    rows = [["XR", "XCD"], ["XBU"], ["XBD"], [draw.Gates(cells.DETECTOR)], [draw.Gates(cells.OUTPUTS)],
            [draw.Group("ntap", "VDD"), draw.Group("ptap", "VSS")]]
    block = draw.Block("pd_logic", rows, generators=cells.generators("res_biasgen") | {"boostdly": cells.boostdly()},
                       orientation={"XR": "90"}, tall=("XCD",))
    with pytest.raises(LayoutError, match="would lie on the metal3"):
        block.layout()


def test_tall_mim_top_plate_must_reach_its_own_channel():
    print("boostdly with columns beside their pins, whose upper channel ends below the MiM's top plate pin")
    block = cells.boostdly()
    block.columns_in_gaps, block.beside = False, True
    with pytest.raises(LayoutError, match="above its row's upper channel"):
        block.layout()


def test_only_a_mim_stands_tall():
    block = cells.boostdly()
    block.tall = ("XR",)
    with pytest.raises(LayoutError, match="cannot draw XR tall"):
        block.layout()


def test_column_beside_its_pins_keeps_clear_of_metal2_inside_a_gate_row():
    print("one net with a pin below and above a row, whose middle holds metal2 of its own")
    pins = {(0, "bottom"): [draw.Pin("N", 5000, 0, "bottom")], (0, "top"): [draw.Pin("N", 5000, 4000, "top")]}
    reached = {"N": [(0, "bottom"), (0, "top")]}
    for keepout, clear in (([], True), ([(2000, 8000)], False)):
        rows = [[draw.Placed(Box(0, 0, 10000, 4000), keepout=keepout)]]
        x = draw.place_beside(rows, pins, reached, ["N"])["N"]
        print(f"keepout {keepout}: column at {x} nm")
        assert (x == 5000) == clear
        assert not any(start - draw.PIN_PITCH < x < stop + draw.PIN_PITCH for start, stop in keepout)
