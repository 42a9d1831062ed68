# Magic batch runner

import pytest

from terramp.layout import magic
from terramp.layout.tcl import Box, Cell, LayoutError, um


def test_writes_gds_in_its_own_folder(tmp_path):
    cell = Cell("plate")
    cell.paint("m1", Box(0, 0, 1000, 500))
    cell.port("A", "metal1", Box(0, 0, 1000, 500))
    gds = magic.run(cell, tmp_path / "one")
    assert gds.parent == (tmp_path / "one").resolve()
    assert gds.stat().st_size > 0
    assert (tmp_path / "one" / "plate.mag").is_file()


def test_tcl_error_is_raised_with_its_message(tmp_path):
    cell = Cell("broken")
    cell.lines.append("error {deliberate tcl failure}")
    with pytest.raises(magic.MagicError, match="deliberate tcl failure"):
        magic.run(cell, tmp_path / "run")


def test_unknown_layer_is_raised(tmp_path):
    cell = Cell("badlayer")
    cell.paint("nokit", Box(0, 0, 500, 500))
    with pytest.raises(magic.MagicError, match="nokit"):
        magic.run(cell, tmp_path / "run")


def test_missing_gds_is_raised(tmp_path):
    cell = Cell("nogds")
    cell.paint("m1", Box(0, 0, 500, 500))
    # make the output path a folder, so that Magic cannot write the GDS
    (tmp_path / "run").mkdir()
    script = cell.script()
    original = magic.wrap

    def wrap_without_write(body, gds, name):
        return original(body, gds, name).replace(f"gds write {gds}", "")

    try:
        magic.wrap = wrap_without_write
        with pytest.raises(magic.MagicError, match="no GDS"):
            magic.run(cell, tmp_path / "run")
    finally:
        magic.wrap = original
    assert script


def test_missing_pdk_root(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(magic.MagicError, match="PDK_ROOT"):
        magic.run(Cell("x"), tmp_path / "run")


def test_off_grid_coordinate():
    with pytest.raises(LayoutError, match="grid"):
        um(1002)


def test_port_order_must_match():
    cell = Cell("ports")
    cell.paint("m1", Box(0, 0, 500, 500))
    cell.port("A", "metal1", Box(0, 0, 500, 500))
    with pytest.raises(LayoutError, match="differ"):
        cell.script(port_order=["A", "B"])
