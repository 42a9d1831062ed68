# Layout pictures of the block cells

from __future__ import annotations

import argparse
import os
import struct
import sys
import zlib
from dataclasses import dataclass
from pathlib import Path

CELLS = ("pwm_core", "biasgen", "pump", "comparator", "boostdly", "pd_logic", "gaterow")
# pictures of a part of a cell: the first row of gate cells in pd_logic, with its channel
PARTS = {"gaterow": ("pd_logic", ("tap1", "inv1", "nand2", "nor2", "nor3", "edgeff"), 24.0)}
WIDTH = 900
MAX_BYTES = 150_000
MARGIN = 0.03


class PlotError(Exception):
    """A picture cannot be drawn: missing tool, file or cell, or an oversized PNG."""


@dataclass
class Plot:
    cell: str
    width_um: float
    height_um: float
    png: Path
    pixels: tuple[int, int]
    bytes: int
    colours: str


def kit_layer_properties() -> Path | None:
    root = os.environ.get("PDK_ROOT")
    if not root:
        return None
    found = sorted((Path(root) / "sky130A" / "libs.tech" / "klayout").glob("**/*.lyp"))
    return found[0] if found else None


def _klayout():
    try:
        import klayout.lay as lay
    except ImportError as error:
        raise PlotError(f"klayout.lay cannot be imported by {sys.executable} ({error}); "
                        "install the project with pip install -e . to get it") from error
    return lay


def _add_note(png: Path, keyword: str, text: str) -> None:
    # KLayout writes no text chunks, so a tEXt chunk is put in ahead of IEND
    data = png.read_bytes()
    end = data.rfind(b"IEND") - 4
    if end < 8:
        raise PlotError(f"{png}: KLayout wrote no complete PNG")
    body = keyword.encode("latin-1") + b"\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    png.write_bytes(data[:end] + chunk + data[end:])


def plot(gds: str | Path, cell: str, png: str | Path, width: int = WIDTH,
         layer_properties: str | Path | None = None, max_bytes: int = MAX_BYTES,
         part: tuple[tuple[str, ...], float] | None = None) -> Plot:
    """Draw every hierarchy level of one cell to a PNG on a white background; with part, only
    the start of the lowest row of the named subcells, its given length in um."""
    lay = _klayout()
    gds, png = Path(gds), Path(png)

    # read the layout
    if not gds.is_file():
        raise PlotError(f"{gds}: no such GDS file")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    try:
        index = view.load_layout(str(gds), True)
    except RuntimeError as error:
        raise PlotError(f"{gds}: unreadable GDS ({error})") from error
    layout = view.cellview(index).layout()
    target = layout.cell(cell)
    if target is None:
        names = ", ".join(sorted(top.name for top in layout.top_cells())) or "none"
        raise PlotError(f"{gds}: no cell named {cell} (top cells: {names})")
    bbox = target.dbbox()
    if bbox.empty() or bbox.width() <= 0 or bbox.height() <= 0:
        raise PlotError(f"{gds}: cell {cell} holds no shapes")
    if part is not None:
        names, length = part
        boxes = [inst.dbbox() for inst in target.each_inst() if inst.cell.name in names]
        if not boxes:
            raise PlotError(f"{gds}: cell {cell} places none of {', '.join(names)}")
        lowest = min(box.bottom for box in boxes)
        row = [box for box in boxes if abs(box.bottom - lowest) < 0.01]
        left = min(box.left for box in row)
        top = max(box.top for box in row)
        lay_box = type(bbox)
        bbox = lay_box(left, lowest - 1.5, left + length, top + 4.0)
    view.select_cell(target.cell_index(), index)

    # apply the kit's colours
    colours = "default colours"
    if layer_properties is not None:
        try:
            view.load_layer_props(str(layer_properties))
            colours = f"colours of {layer_properties}"
        except RuntimeError as error:
            colours = f"default colours, {layer_properties} did not load ({error})"
    view.add_missing_layers()

    # frame the cell with a small margin
    box = bbox.enlarged(MARGIN * max(bbox.width(), bbox.height()))
    height = max(1, round(width * box.height() / box.width()))
    view.max_hier()
    view.zoom_box(box)

    # write the picture
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), width, height, 1, 1, 1, box, False)
    if not png.is_file():
        raise PlotError(f"{png}: KLayout wrote no picture of {cell}")
    _add_note(png, "Comment", f"Generated from cell {cell} of {gds.name} by python -m terramp.plots; "
                              "do not edit, rerun make plots")
    size = png.stat().st_size
    if size > max_bytes:
        png.unlink()
        raise PlotError(f"{png}: {size} bytes, over the limit of {max_bytes}; draw it narrower with --width")
    return Plot(cell, bbox.width(), bbox.height(), png, (width, height), size, colours)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m terramp.plots",
                                     description="draw block cells from their GDS to PNG files")
    parser.add_argument("cells", nargs="*", default=list(CELLS), help=f"cell names (default: {' '.join(CELLS)})")
    parser.add_argument("--gds", default="build/gds", help="folder that holds CELL.gds")
    parser.add_argument("--out", default="doc", help="folder for layout_CELL.png")
    parser.add_argument("--width", type=int, default=WIDTH, help="picture width in pixels")
    args = parser.parse_args(argv)

    # pick the colours
    properties = kit_layer_properties()
    if properties is None:
        print("no KLayout layer properties under $PDK_ROOT/sky130A/libs.tech/klayout, drawing in default colours",
              flush=True)

    # draw each cell
    status = 0
    for cell in args.cells:
        source, part = cell, None
        if cell in PARTS:
            source, names, length = PARTS[cell]
            part = (names, length)
        try:
            result = plot(Path(args.gds) / f"{source}.gds", source, Path(args.out) / f"layout_{cell}.png",
                          width=args.width, layer_properties=properties, part=part)
        except PlotError as error:
            print(f"plots: {error}", file=sys.stderr, flush=True)
            status = 1
            continue
        print(f"{result.cell}: {result.width_um:.2f} x {result.height_um:.2f} um drawn to {result.png} "
              f"({result.pixels[0]} x {result.pixels[1]} px, {result.bytes} bytes, {result.colours})", flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main())
