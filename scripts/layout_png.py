"""Draw a PNG of one cell of a GDS file.

usage: $PYTHON_EXE scripts/layout_png.py GDS CELL PNG [WIDTH_PX]
"""

import sys

import klayout.db as db
import klayout.lay as lay

# sg13g2 layer, datatype, colour, stipple
LAYERS = [
    (1, 0, 0x20a020, 1, "Activ"),
    (31, 0, 0xe0c040, 5, "NWell"),
    (5, 0, 0xd02020, 1, "GatPoly"),
    (28, 0, 0xff8000, 0, "SalBlock"),
    (6, 0, 0x404040, 0, "Cont"),
    (8, 0, 0x3050ff, 2, "Metal1"),
    (10, 0, 0xb040d0, 3, "Metal2"),
    (30, 0, 0x30c0c0, 4, "Metal3"),
    (50, 0, 0xe08020, 3, "Metal4"),
    (67, 0, 0x808000, 4, "Metal5"),
    (36, 0, 0xff60a0, 2, "MIM"),
    (126, 0, 0x707070, 5, "TopMetal1"),
]


def main():
    gds, cell, png = sys.argv[1:4]
    width = int(sys.argv[4]) if len(sys.argv) > 4 else 900

    layout = db.Layout()
    layout.read(gds)
    top = layout.cell(cell)
    if top is None:
        sys.exit(f"{cell}: no such cell in {gds}")
    box = top.dbbox()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.select_cell(top.cell_index(), index)

    for number, datatype, colour, stipple, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        props.transparent = True
        view.insert_layer(view.end_layers(), props)

    view.max_hier()
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    main()
