"""Layout plot: a PNG of a GDS cell, drawn by KLayout's Python module, with a legend of layers.

usage: layout_png.py GDS CELL OUT.png [WIDTH_PX]
"""
import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

# SKY130 GDS layer/datatype -> (fill colour, name), drawn in this order
LAYERS = [
    ((64, 18), 0x8080ff, "deep n-well"),
    ((64, 20), 0x40a040, "n-well"),
    ((65, 20), 0x00c000, "diffusion"),
    ((66, 20), 0xd02020, "poly"),
    ((67, 20), 0x8000ff, "local interconnect"),
    ((68, 20), 0x2060ff, "metal1"),
    ((69, 20), 0xff40ff, "metal2"),
    ((70, 20), 0x00c0c0, "metal3"),
    ((89, 44), 0xa0a000, "MIM top plate"),
    ((71, 20), 0xff8000, "metal4"),
]


def main(argv):
    if len(argv) < 4:
        sys.exit(__doc__)
    gds, cell, out = argv[1], argv[2], argv[3]
    width = int(argv[4]) if len(argv) > 4 else 900
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    idx = view.load_layout(gds, True)
    layout = view.cellview(idx).layout()
    top = layout.cell(cell)
    if top is None:
        sys.exit(f"no cell {cell} in {gds}")
    view.clear_layers()
    for (ln, dt), colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{ln}/{dt}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        props.name = name
        view.insert_layer(view.end_layers(), props)
    view.select_cell(top.cell_index(), 0)
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
    with tempfile.TemporaryDirectory() as tmp:
        raw = os.path.join(tmp, "layout.png")
        view.save_image(raw, width, height)
        legend(raw, out, cell, box)
    print(f"{out}: {box.width():.1f} x {box.height():.1f} um")


def legend(raw, out, cell, box):
    """The layout image with a title and a legend of its layers."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.image as mpimg
    import matplotlib.patches as mpatches
    import matplotlib.pyplot as plt

    img = mpimg.imread(raw)
    h, w = img.shape[:2]
    fig = plt.figure(figsize=(w / 100 + 2.4, h / 100 + 0.5), dpi=100)
    ax = fig.add_axes([0, 0, w / (w + 240), h / (h + 50)])
    ax.imshow(img)
    ax.set_axis_off()
    handles = [mpatches.Patch(color=f"#{colour:06x}", label=name) for _, colour, name in LAYERS]
    fig.legend(handles=handles, loc="upper right", frameon=False, fontsize=9)
    fig.suptitle(f"{cell}: {box.width():.1f} x {box.height():.1f} um", fontsize=11)
    fig.savefig(out, dpi=100)
    plt.close(fig)


if __name__ == "__main__":
    main(sys.argv)
