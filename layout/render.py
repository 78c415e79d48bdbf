#!/usr/bin/env python3
# Renders the comparator array's GDS to a small PNG with every drawn layer and a frame round each slice.
# usage: $PYTHON_EXE layout/render.py build/layout/comparator_array.gds doc/comparator_array_layout.png
import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH_PX = 1400
FRAME = (255, 0)


def main(argv):
    if len(argv) != 3:
        print("usage: render.py LAYOUT.gds IMAGE.png", file=sys.stderr)
        return 2
    source, image = argv[1:]
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(source, True)
    layout = view.cellview(index).layout()
    top = layout.cell("comparator_array")
    if top is None:
        print(f"render.py: {source} has no cell comparator_array", file=sys.stderr)
        return 2

    # the kit's colours and patterns, where the kit is installed
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)

    # one frame per slice, on a layer of its own drawn last
    frame = layout.layer(*FRAME)
    for instance in top.each_inst():
        if instance.cell.name == "slice":
            top.shapes(frame).insert(instance.bbox())
    node = lay.LayerPropertiesNode()
    node.source = f"{FRAME[0]}/{FRAME[1]}@{index + 1}"
    node.frame_color = 0x000000
    node.fill_color = 0x000000
    node.dither_pattern = 1
    node.width = 2
    view.insert_layer(view.end_layers(), node)

    view.select_cell(top.cell_index(), index)
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    view.save_image(image, WIDTH_PX, int(WIDTH_PX * box.height() / box.width()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
