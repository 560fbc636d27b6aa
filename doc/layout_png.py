import os
import sys

import klayout.lay as lay

WIDTH = 800  # pixels
# device and wiring layers, sky130 GDS layer/datatype
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20),
         (72, 20), (66, 44), (67, 44), (68, 44), (69, 44), (70, 44), (71, 44), (75, 20), (89, 44),
         (94, 20)}


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    layout = view.cellview(0).layout()
    for layer in view.each_layer():
        info = layout.get_info(layer.layer_index()) if layer.layer_index() >= 0 else None
        layer.visible = info is not None and (info.layer, info.datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    box = view.cellview(0).cell.dbbox().enlarged(1.0, 1.0)
    height = max(1, round(WIDTH * box.height() / box.width()))
    view.resize(WIDTH, height)
    view.zoom_box(box)
    view.save_image(png, WIDTH, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py CELL.gds CELL.png")
    main(sys.argv[1], sys.argv[2])
