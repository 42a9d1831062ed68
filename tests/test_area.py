# Primitive areas against the plan's area table

import pytest

from terramp import sweep

# Entries of the architecture's area table (section "Area") and its cell table: the Cramp array
# stacked, Cp at its drawn box of 123.9 um x 93.1 um, and the mirror's part of pwm_core
TABLE_UM2 = {"mim_cramp": 11500.0, "mim_cp": 123.9 * 93.1, "mirror_plvt_pwll": 8951.0, "pwm_core": 15000.0,
             "pd_logic": 6000.0, "comparator": 2750.0, "pwll": 54000.0}


def bbox_um2(name):
    box = sweep.by_name(name).layout().bbox()
    return box.width * box.height / 1e6


def test_bounding_boxes_against_hand_calculation():
    # Cramp, stacked: 14 columns of 8.75 um units at a 10.25 um pitch less one 1.5 um gap, the
    # 0.14 um plate enclosure and a 2.2 um bottom-net tie on each side, and a 0.7 um plate margin;
    # 5 rows of 9.47 um lower capacitors at a 10.31 um pitch less one 0.84 um gap, the plate's
    # 0.14 um above them, and a 1.3 um exit and a 0.5 um bus above and below
    cramp = (14 * 10.25 - 1.5 + 2 * 0.14 + 2 * 2.2 + 2 * 0.7) * (5 * 10.31 - 0.84 + 0.14 + 2 * (1.3 + 0.5))
    # Cp: 4 x 3 units at a 30.84 um pitch, the same plate margin and no buses
    cp = (4 * 30.84 - 0.84 + 1.4) * (3 * 30.84 - 0.84 + 1.4)
    assert bbox_um2("mim_cramp") == pytest.approx(cramp, rel=1e-9)
    assert bbox_um2("mim_cp") == pytest.approx(cp, rel=1e-9)


def test_cramp_array_fits_its_entry():
    area = bbox_um2("mim_cramp")
    print(f"mim_cramp {area:.0f} um2 against {TABLE_UM2['mim_cramp']:.0f} um2")
    assert area <= TABLE_UM2["mim_cramp"]


def test_cp_array_fits_its_entry():
    area = bbox_um2("mim_cp")
    print(f"mim_cp {area:.0f} um2 against {TABLE_UM2['mim_cp']:.0f} um2")
    assert area <= TABLE_UM2["mim_cp"]


def test_pwll_mirror_fits_the_area_table():
    # the plan's cell table counts 8,951 um2 of pwm_core's entry for the mirror
    area = bbox_um2("mirror_plvt_pwll")
    print(f"mirror_plvt_pwll {area:.0f} um2 against {TABLE_UM2['mirror_plvt_pwll']:.0f} um2")
    assert area <= TABLE_UM2["mirror_plvt_pwll"]


# sub-block entries of the plan's area table that hold primitives of the sweep
SUB_BLOCKS_UM2 = {
    "comparator": (2750.0, ["res_cmpload", "res_cmpload", "diffpair_n_comp"]),
    "pwm_core": (15000.0, ["mirror_plvt_pwll", "diffpair_plvt_ota", "res_rbias"]),
    "ramp_trim": (100.0, ["ramp_trim"]),
    # the blanking resistor and the two boost delays' resistors; the MiM capacitors of pd_logic
    # are drawn over its gates
    "pd_logic": (2500.0, ["res_biasgen", "res_boost", "res_boost"]),
}


@pytest.mark.parametrize("block", sorted(SUB_BLOCKS_UM2))
def test_sub_block_primitives_fit_their_entry(block):
    limit, parts = SUB_BLOCKS_UM2[block]
    total = sum(bbox_um2(name) for name in parts)
    print(f"{block}: primitives take {total:.0f} um2 of its {limit:.0f} um2")
    assert total <= limit


# block cells against their entries: pwm_core has its own, and the bias generator and the pump
# go under Cp, stacked
def block_box(name):
    from terramp.blocks.cells import stages
    block = next(block for stage in stages() for block in stage if block.name == name)
    return block.layout().bbox()


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="pwm_core takes 16,287 um2 against 15,000 um2 in the plan's area table")
def test_pwm_core_fits_its_entry():
    box = block_box("pwm_core")
    area = box.width * box.height / 1e6
    print(f"pwm_core {box.width / 1000:.1f} um x {box.height / 1000:.1f} um, {area:.0f} um2 against 15000 um2")
    assert area <= TABLE_UM2["pwm_core"]


def test_bias_generator_and_pump_fit_under_cp():
    cp = sweep.by_name("mim_cp").layout().bbox()
    boxes = [block_box(name) for name in ("biasgen", "pump")]
    for name, box in zip(("biasgen", "pump"), boxes):
        print(f"{name} {box.width / 1000:.1f} um x {box.height / 1000:.1f} um")
    print(f"mim_cp {cp.width / 1000:.1f} um x {cp.height / 1000:.1f} um")
    assert max(box.width for box in boxes) <= cp.width
    assert sum(box.height for box in boxes) <= cp.height


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="pd_logic takes 8,797 um2 against 6,000 um2 in the plan's cell table")
def test_pd_logic_fits_its_entry():
    box = block_box("pd_logic")
    area = box.width * box.height / 1e6
    print(f"pd_logic {box.width / 1000:.1f} um x {box.height / 1000:.1f} um, {area:.0f} um2 against 6000 um2")
    assert area <= TABLE_UM2["pd_logic"]


def test_comparator_fits_its_entry():
    # Area table of the architecture: 2,750 um2 outside Cp, the two loads in the edge column
    # going under it. The cell's full height counts beside the column, since the loads set it.
    from terramp.blocks.cells import blocks
    block = next(block for block in blocks() if block.name == "comparator")
    cell, rows = block.draw()
    box = cell.bbox()
    total = box.width * box.height / 1e6
    outside = rows.width * box.height / 1e6
    print(f"comparator {box.width / 1000:.1f} um x {box.height / 1000:.1f} um, {total:.0f} um2 in all")
    print(f"rows {rows.width / 1000:.1f} um x {rows.height / 1000:.1f} um; beside the loads' column "
          f"({(box.width - rows.width) / 1000:.1f} um wide) {rows.width / 1000:.1f} um x {box.height / 1000:.1f} um, "
          f"{outside:.0f} um2 against 2750 um2")
    assert outside <= TABLE_UM2["comparator"]


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="the floorplan of the cells as drawn takes 76,070 um2 against 54,000 um2; "
                          "pd_logic and pwm_core are over their entries and the stacked Cramp array "
                          "is 2.7 times as wide as it is high")
def test_floorplan_fits_the_plan():
    from pathlib import Path

    from terramp import floorplan
    root = Path(__file__).resolve().parents[1]
    if not (root / "build/gds/pd_logic.gds").is_file():
        pytest.fail("the block cells are not built; run make blocks first")
    plan = floorplan.arrange(floorplan.footprints(root / "build/gds", root / "build/spice"),
                             floorplan.top_nets(root / "build/spice"))
    print(f"pwll floorplan {plan.width:.1f} um x {plan.height:.1f} um, {plan.area:.0f} um2 against "
          f"{TABLE_UM2['pwll']:.0f} um2 (limit {floorplan.LIMIT_UM2:.0f} um2)")
    assert plan.area <= TABLE_UM2["pwll"]
