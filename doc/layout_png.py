"""Generates the layout pictures of the datasheet: doc/CELL_layout.png from build/layout/CELL.gds.

Generator of the committed PNGs doc/alsis_sense_layout.png, doc/alsis_comp_layout.png,
doc/alsis_ref_layout.png and doc/alsis_ring_layout.png (run after `make layout`; `make plots`
calls it). Draws the GDS that the
block's drawing script writes, with the kit's KLayout layer colours, at a width of 800 pixels.
Usage: $PYTHON_EXE doc/layout_png.py CELL [CELL ...]
"""
import os
import struct
import sys
import zlib
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def draw(cell: str) -> Path:
    gds = ROOT / "build" / "layout" / f"{cell}.gds"
    if not gds.is_file():
        raise SystemExit(f"layout_png: missing {gds} (run make layout first)")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LYP))
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(1.0, 1.0)
    view.zoom_box(box)
    # the picture takes the cell's own aspect, its longer side 800 pixels
    scale = 800 / max(box.width(), box.height())
    width, height = max(200, int(box.width() * scale)), max(200, int(box.height() * scale))
    out = ROOT / "doc" / f"{cell}_layout.png"
    view.save_image(str(out), width, height)
    name_generator(out)
    return out


def name_generator(png: Path) -> None:
    """Writes a PNG text chunk Software = doc/layout_png.py after the header chunk, so that the
    picture names the script that made it."""
    data = png.read_bytes()
    if data[:8] != b"\x89PNG\r\n\x1a\n" or data[12:16] != b"IHDR":
        raise SystemExit(f"layout_png: {png} is not a PNG")
    end = 8 + 8 + struct.unpack(">I", data[8:12])[0] + 4          # signature, IHDR chunk
    body = b"tEXt" + b"Software\x00doc/layout_png.py"
    chunk = struct.pack(">I", len(body) - 4) + body + struct.pack(">I", zlib.crc32(body))
    png.write_bytes(data[:end] + chunk + data[end:])


if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit(__doc__)
    for c in sys.argv[1:]:
        print(draw(c))
