# ------------------------------------------------------------------------------
# layout_png.py   Picture of a drawn cell from its GDS
# ------------------------------------------------------------------------------
# python3 tools/layout_png.py GDS PNG [WIDTH_PX]   ($PYTHON_EXE: it has klayout)
import os
import sys

import klayout.db as db
import klayout.lay as lay


# The kit's layer colours; TopMetal1 (the MIM's top plate) left out, so that the
# devices under nothing and the capacitor's bottom plate show.
HIDDEN = {(126, 0), (126, 25), (134, 0)}


def layer_properties():
    return os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                        "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def main(argv):
    if len(argv) < 3:
        print("usage: layout_png.py GDS PNG [WIDTH_PX]", file=sys.stderr)
        return 2
    gds, png = argv[1], argv[2]
    width = int(argv[3]) if len(argv) > 3 else 1200
    if not os.path.isfile(gds):
        print(f"layout_png.py: no GDS at {gds}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layer_properties())
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")

    for props in view.each_layer():
        key = (props.source_layer, props.source_datatype)
        if key in HIDDEN:
            props.visible = False

    layout = view.cellview(0).layout()
    box = layout.top_cell().dbbox()
    height = int(width * box.height() / box.width()) + 1
    view.zoom_box(box.enlarged(1.0, 1.0))
    view.save_image(png, width, height)
    print(f"layout_png.py: {png} ({width} x {height} px, cell {box.width():.1f} x {box.height():.1f} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
