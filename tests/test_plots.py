# Layout pictures

from __future__ import annotations

import re
import struct
import sys

import pytest

from terramp import plots
from terramp.plots import PlotError, plot


def _klayout():
    try:
        import klayout.db as db
        import klayout.lay as lay
    except ImportError as error:
        pytest.fail(f"klayout cannot be imported by {sys.executable} ({error}); the plots need it")
    return db, lay


def _block(path, name="block"):
    # put a 10 x 5 um box in a subcell, so the picture shows only if every level is drawn
    db, _ = _klayout()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    child = layout.create_cell("plate")
    child.shapes(layout.layer(68, 20)).insert(db.DBox(0, 0, 10, 5))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans()))
    layout.write(str(path))
    return path


def _size(png):
    data = png.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def _inked(png):
    # a filled box inks about 12 % of the pixels, its cell frame alone about 3 %
    _, lay = _klayout()
    buffer = lay.PixelBuffer.read_png(str(png))
    pixels = [buffer.pixel(x, y) & 0xffffff for x in range(buffer.width()) for y in range(buffer.height())]
    return sum(pixel != 0xffffff for pixel in pixels) / len(pixels)


# drawing

def test_box_is_drawn_at_the_width_asked(tmp_path):
    png = tmp_path / "doc" / "layout_block.png"
    result = plot(_block(tmp_path / "block.gds"), "block", png, width=300)

    # the 3 % margin makes the frame 10.6 x 5.6 um
    assert _size(png) == (300, round(300 * 5.6 / 10.6))
    assert result.pixels == _size(png)
    assert result.bytes == png.stat().st_size
    assert (result.width_um, result.height_um) == pytest.approx((10, 5))
    assert _inked(png) > 0.08
    assert b"tEXtComment\0Generated from cell block of block.gds by python -m terramp.plots" in png.read_bytes()


def test_main_reports_each_picture(tmp_path, capsys):
    _block(tmp_path / "pump.gds", "pump")
    assert plots.main(["pump", "--gds", str(tmp_path), "--out", str(tmp_path), "--width", "200"]) == 0
    line = capsys.readouterr().out.strip().splitlines()[-1]
    assert line.startswith("pump: 10.00 x 5.00 um drawn to ")
    assert "200 x 106 px" in line and str((tmp_path / "layout_pump.png").stat().st_size) in line


def test_garbled_layer_properties_fall_back(tmp_path):
    properties = tmp_path / "nokit.lyp"
    properties.write_text("<layer-properties><properties>\n")
    result = plot(_block(tmp_path / "block.gds"), "block", tmp_path / "block.png", width=200,
                  layer_properties=properties)
    assert result.colours.startswith(f"default colours, {properties} did not load")
    assert _inked(tmp_path / "block.png") > 0.08


# size limit

def test_picture_at_the_limit_passes_and_one_byte_over_fails(tmp_path):
    gds = _block(tmp_path / "block.gds")
    size = plot(gds, "block", tmp_path / "first.png", width=200).bytes
    assert plot(gds, "block", tmp_path / "exact.png", width=200, max_bytes=size).bytes == size
    with pytest.raises(PlotError, match=f"{size} bytes, over the limit of {size - 1}"):
        plot(gds, "block", tmp_path / "over.png", width=200, max_bytes=size - 1)
    assert not (tmp_path / "over.png").exists()


# inputs that must fail

def test_missing_gds_fails(tmp_path, capsys):
    missing = tmp_path / "pump.gds"
    with pytest.raises(PlotError, match=re.escape(f"{missing}: no such GDS file")):
        plot(missing, "pump", tmp_path / "pump.png")
    assert plots.main(["pump", "--gds", str(tmp_path), "--out", str(tmp_path)]) == 1
    assert str(missing) in capsys.readouterr().err
    assert not (tmp_path / "layout_pump.png").exists()


def test_gds_without_the_cell_fails(tmp_path, capsys):
    gds = _block(tmp_path / "pump.gds", "biasgen")
    with pytest.raises(PlotError, match=re.escape(f"{gds}: no cell named pump (top cells: biasgen)")):
        plot(gds, "pump", tmp_path / "pump.png")
    assert plots.main(["pump", "--gds", str(tmp_path), "--out", str(tmp_path)]) == 1
    assert f"{gds}: no cell named pump" in capsys.readouterr().err


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "block.gds"
    gds.write_bytes(b"not a stream file\n")
    with pytest.raises(PlotError, match=re.escape(f"{gds}: unreadable GDS")):
        plot(gds, "block", tmp_path / "block.png")


def test_empty_cell_fails(tmp_path):
    db, _ = _klayout()
    layout = db.Layout()
    layout.create_cell("block")
    gds = tmp_path / "block.gds"
    layout.write(str(gds))
    with pytest.raises(PlotError, match="cell block holds no shapes"):
        plot(gds, "block", tmp_path / "block.png")
