# =============================================================================
# snapshot.py           PNG of a built layout for the docs
# =============================================================================
# usage: snapshot.py CELL.gds OUT.png [WIDTH]
# Draws every layer in the kit's colours, Activ among them, with the fill and implant layers
# hidden so that the devices and wiring stay readable.

import os
import sys
from pathlib import Path

import klayout.lay as lay

HIDDEN = {(14, 0), (7, 0), (31, 0), (111, 0), (28, 0), (189, 0), (63, 0)}


def snapshot(gds, png, width=800):
    properties = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    if properties.is_file():
        view.load_layer_props(str(properties))
    view.max_hier()

    layout = view.cellview(0).layout()
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        if info is not None and (info.layer, info.datatype) in HIDDEN:
            node.visible = False
    view.zoom_fit()

    box = layout.top_cell().bbox()
    height = max(200, int(width * box.height() / max(box.width(), 1)))
    view.save_image(str(png), width, height)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: snapshot.py CELL.gds OUT.png [WIDTH]")
    if not Path(sys.argv[1]).is_file():
        sys.exit(f"{sys.argv[1]}: no such file")
    snapshot(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) == 4 else 800)
    print(f"wrote {sys.argv[2]}")
