"""Renders the drawn core's GDS to doc/img/fintank_core_layout.png with KLayout."""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent

# LAYERS SHOWN, bottom to top, as (layer, datatype, colour)
LAYERS = [
    (64, 20, 0x8080ff),   # nwell
    (65, 20, 0x40c040),   # diffusion
    (66, 20, 0xff4040),   # poly
    (67, 20, 0xa0a0a0),   # local interconnect
    (68, 20, 0x4060ff),   # metal 1
    (69, 20, 0xff60ff),   # metal 2
    (70, 20, 0x20c0c0),   # metal 3
    (89, 44, 0xffa000),   # MIM top plate
    (71, 20, 0xc0a000),   # metal 4
    (72, 20, 0x808080),   # metal 5
]


def main():
    gds = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/layout/fintank_core.gds")
    png = Path(sys.argv[2] if len(sys.argv) > 2 else ROOT / "doc/img/fintank_core_layout.png")
    if not gds.exists():
        sys.exit(f"{gds} is missing: run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(str(gds), True)
    for layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1 if layer in (72,) else 0
        props.transparent = layer in (72, 71)
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(index).layout().top_cell().dbbox()
    width = 900
    height = max(200, round(width * box.height() / box.width()))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    print(f"wrote {png}")


if __name__ == "__main__":
    main()
