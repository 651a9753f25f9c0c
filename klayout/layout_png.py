"""Draws a cell's GDS as a PNG with the kit's layer colours, for the datasheet."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

# drawn layers shown (GDS layer, datatype); implants, markers and pins stay off
# so the picture reads as wells, diffusion, poly and the three routing metals
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20)}


def main(gds, cell, png, width):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    props = os.path.join(pdk, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(props):
        sys.exit(f"layout_png: no layer properties {props}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    top = layout.cell(cell)
    if top is None:
        sys.exit(f"layout_png: {gds} has no cell {cell}")
    view.select_cell(top.cell_index(), index)
    view.load_layer_props(props)

    # hide every layer that is not in SHOWN
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        it.next()
    view.max_hier()
    view.zoom_fit()

    box = top.dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(png, width, height)
    print(f"layout_png: {png} {width} x {height} px, {cell} {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit("usage: layout_png.py GDS CELL PNG WIDTH_PX")
    main(sys.argv[1], sys.argv[2], sys.argv[3], int(sys.argv[4]))
