# ------------------------------------------------------------------------------
# layout_png.py   Picture of a drawn block from its GDS
# ------------------------------------------------------------------------------
# python3 tools/layout_png.py GDS PNG [WIDTH_PX]   (a Python with klayout and matplotlib)
import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay
import matplotlib

matplotlib.use("Agg")
import matplotlib.image as mpimg        # noqa: E402
import matplotlib.pyplot as plt         # noqa: E402


# The kit's layer colours; TopMetal1 (the MIM's top plate) left out, so that the
# devices under nothing and the capacitor's bottom plate show.
HIDDEN = {(126, 0), (126, 25), (134, 0)}

# the project's cells, named on the picture where the top cell places them
CELLS = ("bias_mirror", "fvf_core", "cm_inverter", "wake_precharge", "pd_clamp")

MARGIN_UM = 1.0
SCALE_STEPS = (1, 2, 5, 10, 20, 50, 100)


def layer_properties():
    return os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                        "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def render(gds, png, width):
    """The layout at width pixels; returns the drawn box (um)."""
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layer_properties())
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    for props in view.each_layer():
        if (props.source_layer, props.source_datatype) in HIDDEN:
            props.visible = False
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(MARGIN_UM, MARGIN_UM)
    height = int(width * box.height() / box.width()) + 1
    view.zoom_box(box)
    view.save_image(png, width, height)
    return box


def placed_cells(layout):
    """Name and box (um) of each of the project's cells that the top cell places."""
    top = layout.top_cell()
    found = []
    for instance in top.each_inst():
        name = instance.cell.name
        if name in CELLS:
            found.append((name, instance.dbbox()))
    return found


def scale_length(width_um):
    length = SCALE_STEPS[0]
    for step in SCALE_STEPS:
        if step <= width_um / 5:
            length = step
    return length


def main(argv):
    if len(argv) < 3:
        print("usage: layout_png.py GDS PNG [WIDTH_PX]", file=sys.stderr)
        return 2
    gds, png = argv[1], argv[2]
    width = int(argv[3]) if len(argv) > 3 else 1200
    if not os.path.isfile(gds):
        print(f"layout_png.py: no GDS at {gds}", file=sys.stderr)
        return 1

    with tempfile.TemporaryDirectory() as folder:
        raw = os.path.join(folder, "layout.png")
        box = render(gds, raw, width)
        image = mpimg.imread(raw)
    layout = db.Layout()
    layout.read(gds)

    # picture in um, with a strip under it for small cells' names and the scale bar
    strip = 0.25 * box.height() + 4.0
    inches = width / 100
    figure = plt.figure(figsize=(inches, inches * (box.height() + strip) / box.width()), dpi=100)
    axes = figure.add_axes([0, 0, 1, 1])
    axes.imshow(image, extent=(box.left, box.right, box.bottom, box.top), interpolation="bilinear")
    axes.set_xlim(box.left, box.right)
    axes.set_ylim(box.bottom - strip, box.top)
    axes.axis("off")

    # cell names; a cell too narrow for its name has it in the strip, on a leader
    small = 0
    for name, cell_box in sorted(placed_cells(layout), key=lambda found: found[1].left):
        style = dict(fontsize=13, color="black", weight="bold",
                     bbox=dict(facecolor="white", alpha=0.75, edgecolor="none", pad=2))
        if cell_box.width() >= 0.09 * box.width():
            axes.text(cell_box.center().x, cell_box.center().y, name, ha="center", va="center", **style)
            continue
        x = cell_box.center().x
        y = box.bottom - strip * (0.18 + 0.3 * (small % 2))
        axes.plot([x, x], [cell_box.bottom, y], color="black", linewidth=1)
        axes.text(x, y, name, ha="center", va="center", **style)
        small += 1

    # scale bar
    length = scale_length(box.width())
    x0, y0 = box.left + MARGIN_UM, box.bottom - strip * 0.82
    axes.plot([x0, x0 + length], [y0, y0], color="black", linewidth=4, solid_capstyle="butt")
    axes.text(x0 + length + 0.01 * box.width(), y0, f"{length} um", va="center", fontsize=12)
    top = layout.top_cell()
    cell = top.dbbox()
    axes.text(box.right - MARGIN_UM, y0, f"{top.name}: {cell.width():.1f} x {cell.height():.1f} um",
              va="center", ha="right", fontsize=12)

    figure.savefig(png, dpi=100)
    plt.close(figure)
    print(f"layout_png.py: {png} (cell {top.name}, {cell.width():.1f} x {cell.height():.1f} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
