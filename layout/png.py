#!/usr/bin/env python3
"""Ring layout picture"""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
WIDTH_PX = 1000

# SKY130 drawing layers, bottom to top, with fill colour and stipple (0 solid, 1 hollow)
LAYERS = [
    ((64, 20), "nwell", 0xd8d8d8, 0),
    ((65, 20), "diffusion", 0x2e9e3f, 0),
    ((65, 44), "tap", 0x8fd18f, 0),
    ((66, 20), "poly", 0xd03030, 0),
    ((67, 20), "local interconnect", 0x9a6bc4, 5),
    ((68, 20), "metal1", 0x2f5fd0, 5),
    ((69, 20), "metal2", 0xd040c0, 9),
    ((70, 20), "metal3", 0x20a8b8, 9),
    ((89, 44), "MIM", 0x505050, 2),
    ((71, 20), "metal4", 0xe08a1e, 13),
]


# the blocks of layout/ring.tcl, outlined and named in the picture: name, box in um
BLOCKS = [
    ("bands and switches", (-3.5, -8.5, 84.5, 16.2)),
    ("stages", (-1.0, 19.5, 78.0, 29.0)),
    ("restorer and dummies", (-1.0, 29.5, 80.0, 67.5)),
    ("vrs", (85.5, 2.0, 98.5, 14.0)),
    ("feed, references, V-to-I legs", (103.0, 0.5, 353.0, 14.5)),
    ("channel", (103.0, 15.0, 353.0, 47.6)),
    ("mirrors, cascodes, resistors, small filters", (103.0, 48.1, 393.0, 105.1)),
    ("filter capacitors", (103.0, 105.6, 345.0, 202.6)),
    ("guard ring", (100.2, -0.6, 397.0, 206.2)),
]
LABEL_LAYER = (1000, 0)


def outline_blocks(layout):
    """Add each block's outline and name on a layer of the picture alone."""
    top = layout.top_cell()
    layer = layout.layer(*LABEL_LAYER)
    for name, (x1, y1, x2, y2) in BLOCKS:
        box = db.DBox(x1, y1, x2, y2)
        top.shapes(layer).insert(db.DPath([db.DPoint(x1, y1), db.DPoint(x2, y1), db.DPoint(x2, y2),
                                           db.DPoint(x1, y2), db.DPoint(x1, y1)], 0.6))
        anchor = db.DPoint(x1 + 1.0, y2 - 1.0) if name != "guard ring" else db.DPoint(x2 - 40.0, y2 + 6.0)
        text = db.DText(name, db.DTrans(anchor))
        text.valign = db.VAlign.VAlignTop
        top.shapes(layer).insert(text)


def layout_png(gds, out):
    """Draw the top cell of gds into out, about WIDTH_PX wide."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "4")
    view.set_config("text-font", "0")
    view.load_layout(str(gds), True)
    outline_blocks(view.cellview(0).layout())
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), name, colour, stipple in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = stipple
        view.insert_layer(view.end_layers(), node)
    node = lay.LayerPropertiesNode()
    node.source = f"{LABEL_LAYER[0]}/{LABEL_LAYER[1]}@1"
    node.name = "blocks"
    node.fill_color = 0x000000
    node.frame_color = 0x000000
    node.dither_pattern = 1
    view.insert_layer(view.end_layers(), node)
    view.zoom_fit()
    box = view.cellview(0).layout().top_cell().dbbox()
    height_px = max(200, round(WIDTH_PX * box.height() / box.width()))
    view.save_image(str(out), WIDTH_PX, height_px)
    return box


def main():
    gds = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/layout/ring.gds"
    out = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc/plots/ring_layout.png"
    if not gds.is_file():
        print(f"png: {gds} is missing; run make layout", file=sys.stderr)
        return 1
    box = layout_png(gds, out)
    print(f"png: {box.width():.1f} x {box.height():.1f} um drawn into {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
