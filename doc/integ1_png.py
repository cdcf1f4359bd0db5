# generates doc/integ1_layout.png from build/layout/integ1.gds (make layout first):
#   $PYTHON_EXE doc/integ1_png.py
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/integ1.gds"
PNG = "doc/integ1_layout.png"

# gds layer, datatype: colour
COLOURS = {
    (64, 20): 0xb0b0ff,  # nwell
    (65, 20): 0x00a000,  # diffusion
    (66, 20): 0xd00000,  # poly
    (68, 20): 0x3030ff,  # metal 1
    (69, 20): 0xd000d0,  # metal 2
    (70, 20): 0x00b0b0,  # metal 3
    (71, 20): 0xc0a000,  # metal 4
    (72, 20): 0x909090,  # metal 5
    (89, 44): 0xff8000,  # mim cap
}


def main():
    view = lay.LayoutView()
    try:
        view.load_layout(GDS, True)
    except RuntimeError as error:
        sys.exit("integ1_png: cannot read %s (%s)" % (GDS, error))
    layout = view.cellview(0).layout()
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current().dup()
        key = (props.source_layer, props.source_datatype)
        props.visible = key in COLOURS
        if props.visible:
            props.fill_color = COLOURS[key]
            props.frame_color = COLOURS[key]
            props.dither_pattern = 2
        view.set_layer_properties(layer, props)
        layer.next()

    box = layout.top_cell().dbbox()
    height = 1400
    width = int(height * box.width() / box.height()) + 1
    # the footer is a ruler label below the cell; a dollar sign would start an expression in it
    note = lay.Annotation()
    note.p1 = note.p2 = db.DPoint(box.left, box.bottom - 12.0)
    note.fmt = "make layout, then doc/integ1_png.py (KLayout)"
    note.style = lay.Annotation.StyleLine
    note.outline = lay.Annotation.OutlineDiag
    note.xlabel_xalign = lay.Annotation.AlignLeft
    view.insert_annotation(note)
    view.zoom_box(db.DBox(box.left - 2.0, box.bottom - 20.0, box.right + 2.0, box.top + 2.0))
    view.save_image(PNG, width, height)


if __name__ == "__main__":
    main()
