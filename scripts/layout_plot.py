#!/usr/bin/env python3
"""Pictures of the drawn canary set for doc/canary_layout.rst: python layout_plot.py GDS OUTDIR"""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# drawing layers and their colours
LAYERS = [
    ((64, 20), 0x2e8b57, "nwell"), ((65, 20), 0x3cb371, "diff"), ((65, 44), 0x8fbc8f, "tap"),
    ((66, 20), 0xd62728, "poly"), ((66, 13), 0xff7f0e, "polyres"), ((67, 20), 0x9467bd, "li"),
    ((68, 20), 0x1f3fbf, "met1"), ((69, 20), 0xd633d6, "met2"), ((70, 20), 0x17becf, "met3"),
]


def view(gds, box_um, width, height, out):
    layout_view = lay.LayoutView()
    layout_view.load_layout(str(gds), True)
    layout_view.max_hier()
    layout = layout_view.active_cellview().layout()
    for (layer, datatype), colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1 if name in ("nwell", "met2", "met3") else 0
        props.name = name
        layout_view.insert_layer(layout_view.end_layers(), props)
    layout_view.remove_unused_layers()
    layout_view.set_config("background-color", "#ffffff")
    layout_view.set_config("grid-visible", "false")
    layout_view.set_config("text-visible", "false")
    if box_um is None:
        layout_view.zoom_fit()
    else:
        x0, y0, x1, y1 = box_um
        layout_view.zoom_box(db.DBox(x0, y0, x1, y1))
    layout_view.save_image(str(out), width, height)


def main(argv):
    gds, outdir = Path(argv[1]), Path(argv[2])
    outdir.mkdir(parents=True, exist_ok=True)
    view(gds, None, 1600, 420, outdir / "canary_set_layout.png")
    # one canary slice: canary 0 and its comparator
    top = db.Layout()
    top.read(str(gds))
    box = top.top_cell().dbbox()
    view(gds, (box.left + 60, box.bottom, box.left + 160, box.top), 1600, 900, outdir / "canary_set_slice.png")


if __name__ == "__main__":
    main(sys.argv)
