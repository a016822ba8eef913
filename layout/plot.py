# ===========================================================================
# plot.py: PNG of a drawn cell from its GDS
# ===========================================================================
# Run with $PYTHON_EXE, whose klayout module renders the layers:
#   $PYTHON_EXE layout/plot.py build/layout/mdac1.gds mdac1 doc/mdac1_layout.png
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, fill colour, frame colour, dither pattern
LAYERS = [
    ((1, 0),   0x30a030, 0x208020, 5),    # Activ
    ((5, 0),   0xd03030, 0xa02020, 5),    # GatPoly
    ((8, 0),   0x4060e0, 0x2040c0, 9),    # Metal1
    ((10, 0),  0xc0a020, 0x907010, 9),    # Metal2
    ((30, 0),  0x20a0a0, 0x108080, 9),    # Metal3
    ((50, 0),  0xa040c0, 0x803090, 9),    # Metal4
    ((67, 0),  0x808080, 0x505050, 9),    # Metal5
    ((36, 0),  0xe08030, 0xb06020, 1),    # MIM
    ((126, 0), 0xe0c080, 0xa08050, 9),    # TopMetal1
]


def main(gds, cell, png, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    top = view.cellview(index).layout().cell(cell)
    view.select_cell(top.cell_index(), index)
    view.clear_layers()
    for (layer, datatype), fill, frame, dither in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = fill
        props.frame_color = frame
        props.dither_pattern = dither
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    box = top.dbbox().enlarged(5, 5)
    height = int(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(*sys.argv[1:4])
