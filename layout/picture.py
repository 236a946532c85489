"""A small picture of drawn cells, for the documents.

    $PYTHON_EXE layout/picture.py doc/blocks-layout.png build/layout/div45.gds build/layout/inbuf.gds ...

Places the top cell of each GDS side by side, left to right at one scale, 5 um apart, and draws them
with the kit's layer colours (KLayout, from the Python that carries its module), the drawing layers
only (no implants, markers or text); writes a PNG of at most 900 px wide. The picture is a generated
file: `make picture` makes it again from the built GDS.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

# the layers a reader looks at: diffusion, poly, contacts, li, metal1 to metal3, their vias and the
# precision-resistor body; GDS layer/datatype of sky130
SHOWN = {(65, 20), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44),
         (70, 20), (66, 13), (64, 20)}


def main(png, gds_files, width=900):
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(lyp):
        sys.exit(f"picture: no layer properties {lyp}")
    # one layout with a new top cell holding each file's top cell, left to right
    layout = db.Layout()
    top = layout.create_cell("blocks")
    x = 0.0
    names = []
    for gds in gds_files:
        if not os.path.isfile(gds):
            sys.exit(f"picture: no layout {gds}")
        part = db.Layout()
        part.read(gds)
        tops = part.top_cells()
        if len(tops) != 1:
            sys.exit(f"picture: {gds} has {len(tops)} top cells, not one")
        cell = layout.create_cell(tops[0].name)
        cell.copy_tree(tops[0])
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + 5.0
        names.append(f"{tops[0].name} {box.width():.1f} x {box.height():.1f} um")
    path = png + ".gds"
    layout.write(path)
    view = lay.LayoutView()
    index = view.load_layout(path, True)
    os.remove(path)
    shown = view.cellview(index).layout()
    view.load_layer_props(lyp)
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        it.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.select_cell(shown.cell_by_name("blocks"), 0)
    view.max_hier()
    box = shown.cell(shown.cell_by_name("blocks")).dbbox()
    view.zoom_box(box.enlarged(0.5, 0.5))
    height = max(1, round(width * (box.height() + 1) / (box.width() + 1)))
    view.save_image(png, width, height)
    print(f"picture: {'; '.join(names)} -> {png} ({width} x {height} px)")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: picture.py PNG GDS [GDS ...]")
    main(sys.argv[1], sys.argv[2:])
