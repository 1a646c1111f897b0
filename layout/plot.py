"""Generates doc/div23_cml_layout.png, the drawn first CML 2/3 cell, from build/gds/div23_cml.gds.

Run after layout/div23_cml.py: $PYTHON_EXE layout/plot.py. KLayout's LayoutView renders the
cell with the kit's layer colours; only the layers that carry the design are shown.
"""

import os
import pathlib

import klayout.db as db
import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "div23_cml.gds"
PNG = ROOT / "doc" / "div23_cml_layout.png"
PROPERTIES = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
# Activ, GatPoly, pSD, Metal1, Metal2, Metal3, Metal4, Metal5, MIM, TopMetal1, EmWind, PolyRes
SHOWN = {(1, 0), (5, 0), (14, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0), (33, 0), (128, 0)}
CAPTION = (235, 0)  # a layer of the picture alone, for its caption
WIDTH, HEIGHT = 760, 720


def main():
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    layout = view.active_cellview().layout()
    top = layout.top_cell()
    box = top.dbbox()
    # the caption names the run: this script on the layout script's output, and the outline
    caption = f"div23_cml from layout/div23_cml.py, {box.width():.0f} x {box.height():.0f} um"
    top.shapes(layout.layer(*CAPTION)).insert(db.DText(caption, db.DTrans(box.left, box.top + 3.0)))
    view.load_layer_props(str(PROPERTIES))
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    node = lay.LayerProperties()
    node.source = f"{CAPTION[0]}/{CAPTION[1]}"
    node.frame_color = 0x000000
    view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "2.5")
    view.set_config("text-color", "#000000")
    PNG.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(PNG), WIDTH, HEIGHT)
    print(f"{PNG.relative_to(ROOT)}: {PNG.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
