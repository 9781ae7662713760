#!/usr/bin/env python3
"""Draws the core's layouts side by side into a PNG, captioned with the build they come from.

Run with KLayout's Python ($PYTHON_EXE), which has the klayout module.
"""

import argparse
import os
import subprocess

import klayout.db as db
import klayout.lay as lay

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYER_PROPERTIES = f"{PDK_ROOT}/sky130A/libs.tech/klayout/tech/sky130A.lyp"
UM_PER_PIXEL = 0.2
GAP_UM = 8.0
CAPTION_LAYER = (1000, 0)


def build_name(root):
    head = subprocess.run(["git", "-C", root, "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if head.returncode != 0:
        raise RuntimeError("not in a git tree: " + head.stderr.strip())
    changed = subprocess.run(["git", "-C", root, "status", "--porcelain", "layout"], capture_output=True, text=True)
    return head.stdout.strip() + (" with uncommitted changes to layout/" if changed.stdout.strip() else "")


def combined(units_gds, pnp_gds, caption):
    layout = db.Layout()
    layout.read(units_gds)
    layout.read(pnp_gds)
    units = layout.cell("units")
    pnp = layout.cell("pnp_pair")
    if units is None or pnp is None:
        raise ValueError("the GDS files must hold the cells units and pnp_pair")
    top = layout.create_cell("core_view")
    units_box = units.dbbox()
    pnp_box = pnp.dbbox()
    top.insert(db.DCellInstArray(units.cell_index(), db.DTrans(-units_box.left, -units_box.bottom)))
    top.insert(db.DCellInstArray(pnp.cell_index(), db.DTrans(units_box.width() + GAP_UM - pnp_box.left,
                                                              -pnp_box.bottom)))
    # caption as polygons, so that it is drawn at the layout's scale
    letters = db.TextGenerator.default_generator().text(caption, layout.dbu, 2.0)
    height = top.dbbox().height()
    layer = layout.layer(*CAPTION_LAYER)
    top.shapes(layer).insert(letters.moved(0, int((height + 3.0) / layout.dbu)))
    return layout, top


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("units", help="units.gds")
    parser.add_argument("pnp_pair", help="pnp_pair.gds")
    parser.add_argument("output", help="PNG to write")
    args = parser.parse_args()

    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    caption = f"units and pnp_pair at commit {build_name(root)}, drawn by tools/plot_layout.py"
    layout, top = combined(args.units, args.pnp_pair, caption)

    view = lay.LayoutView()
    index = view.show_layout(layout, False)
    view.load_layer_props(LAYER_PROPERTIES)
    node = lay.LayerPropertiesNode()
    node.source = f"{CAPTION_LAYER[0]}/{CAPTION_LAYER[1]}@1"
    node.fill_color = node.frame_color = 0x000000
    node.dither_pattern = 0
    view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.select_cell(top.cell_index(), 0)
    view.max_hier()
    box = top.dbbox().enlarged(1.0, 1.0)
    view.zoom_box(box)
    view.save_image(args.output, int(box.width() / UM_PER_PIXEL), int(box.height() / UM_PER_PIXEL))


if __name__ == "__main__":
    main()
