"""A small picture of a drawn cell, for the documents.

    $PYTHON_EXE layout/picture.py build/layout/div45.gds div45 doc/div45-layout.png

Draws the GDS with the kit's layer colours (KLayout, from the Python that carries its module), the
drawing layers only (no implants, markers or text), and writes a PNG of at most 900 px wide. The
picture is a generated file: `make doc/div45-layout.png` makes it again from the built GDS.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

# the layers a reader looks at: diffusion, poly, contacts, li, metal1 to metal3, their vias and the
# precision-resistor body; GDS layer/datatype of sky130
SHOWN = {(65, 20), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44),
         (70, 20), (66, 13), (64, 20)}


def main(gds, cell, png, width=900):
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(gds):
        sys.exit(f"picture: no layout {gds}")
    if not os.path.isfile(lyp):
        sys.exit(f"picture: no layer properties {lyp}")
    view = lay.LayoutView()
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    top = layout.cell(cell)
    if top is None:
        sys.exit(f"picture: no cell {cell} in {gds}")
    view.load_layer_props(lyp)
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        it.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.select_cell(top.cell_index(), 0)
    view.max_hier()
    box = top.dbbox()
    view.zoom_box(box.enlarged(0.5, 0.5))
    height = max(1, round(width * (box.height() + 1) / (box.width() + 1)))
    view.save_image(png, width, height)
    print(f"picture: {cell} {box.width():.1f} x {box.height():.1f} um -> {png} ({width} x {height} px)")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: picture.py GDS CELL PNG")
    main(*sys.argv[1:])
