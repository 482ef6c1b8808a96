#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# layout.py    pictures of the drawn column from its GDS
# ----------------------------------------------------------------------------

import pathlib
import sys
import tempfile

from PIL import Image

import klayout.db as db
import klayout.lay as lay
import matplotlib

matplotlib.use("Agg")
import matplotlib.image as mpimg  # noqa: E402
import matplotlib.patches as mpatches  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402

HERE = pathlib.Path(__file__).parent
ROOT = HERE.parent.parent

# GDS layer, datatype, colour
LAYERS = [
    ((31, 0), 0x9acd32, "nwell"),
    ((1, 0), 0x2e8b57, "active"),
    ((5, 0), 0xd62728, "poly"),
    ((8, 0), 0x1f77b4, "metal1"),
    ((10, 0), 0xff7f0e, "metal2"),
    ((30, 0), 0x9467bd, "metal3"),
    ((50, 0), 0x8c564b, "metal4"),
    ((67, 0), 0xe377c2, "metal5"),
    ((36, 0), 0x17becf, "mim"),
]

# pixels per um in the zoomed views
ZOOM_SCALE = 60
MARGIN_UM = 0.3


def layout_view(gds):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    return view


# ============================================================================
# Zoom windows
# ============================================================================


def cell_pair_box(layout, top):
    """The two bitcells nearest the periphery, which mirror about their vss edge."""
    cells = sorted(
        (inst.dbbox() for inst in top.each_inst() if inst.cell.name == "bitcell"),
        key=lambda box: box.bottom,
    )
    if len(cells) < 2:
        raise ValueError("fewer than two bitcell instances in the top cell")
    return cells[0] + cells[1]


def matched_pair_box(layout, top):
    """The sense amplifier from its foot to the vdd rail above the isolation pair."""
    amps = [inst for inst in top.each_inst() if inst.cell.name == "sense_amp"]
    if len(amps) != 1:
        raise ValueError(f"{len(amps)} sense_amp instances in the top cell")
    amp = amps[0]
    rails = []
    for index in layout.layer_indexes():
        for shape in amp.cell.shapes(index).each(db.Shapes.STexts):
            text = shape.dtext
            # rail labels sit near the left edge, the strap label mid-cell
            if text.string == "vdd" and text.x < 1.0:
                rails.append(text.y)
    if not rails:
        raise ValueError("no vdd rail label in sense_amp")
    box = amp.dbbox()
    offset = amp.dcplx_trans.disp.y
    return db.DBox(box.left, box.bottom, box.right, offset + min(rails) + 0.5)


def render(view, box, path):
    box = box.enlarged(MARGIN_UM, MARGIN_UM)
    width = round(box.width() * ZOOM_SCALE)
    height = round(box.height() * ZOOM_SCALE)
    view.zoom_box(box)
    view.save_image(str(path), width, height)
    return box


# ============================================================================
# Pictures
# ============================================================================


def draw_zoom(view, layout, top, png):
    panels = [
        ("cell pair with its cap_cmim", cell_pair_box(layout, top)),
        ("sense amplifier latch and isolation", matched_pair_box(layout, top)),
    ]
    figure, axes = plt.subplots(1, len(panels), figsize=(7.5, 7.0), dpi=100)
    with tempfile.TemporaryDirectory() as scratch:
        for axis, (title, box) in zip(axes, panels):
            path = pathlib.Path(scratch) / "panel.png"
            box = render(view, box, path)
            axis.imshow(mpimg.imread(path),
                        extent=(box.left, box.right, box.bottom, box.top))
            axis.set_title(title, fontsize=9)
            axis.set_xlabel("x (um)", fontsize=8)
            axis.set_ylabel("y (um)", fontsize=8)
            axis.tick_params(labelsize=7)
    legend = [mpatches.Patch(facecolor=f"#{colour:06x}", label=name)
              for _, colour, name in LAYERS]
    figure.legend(handles=legend, loc="lower center", ncol=len(legend), fontsize=7,
                  frameon=False, handlelength=1.0, columnspacing=0.8)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    with tempfile.TemporaryDirectory() as scratch:
        path = pathlib.Path(scratch) / "zoom.png"
        figure.savefig(path)
        plt.close(figure)

        # The hatching compresses poorly in full colour, and the few layer
        # colours survive a small palette.
        with Image.open(path) as image:
            image.convert("RGB").quantize(colors=64).save(png, optimize=True)


def main(gds=ROOT / "build/gds/column.gds", png=HERE / "column_layout.png",
         zoom_png=HERE / "column_layout_zoom.png"):
    if not pathlib.Path(gds).is_file():
        print(f"layout.py: {gds} does not exist, run make gds", file=sys.stderr)
        return 1
    view = layout_view(gds)
    view.zoom_fit()
    view.save_image(str(png), 220, 1600)
    print(f"wrote {png}")

    layout = view.cellview(0).layout()
    top = layout.top_cell()
    draw_zoom(view, layout, top, zoom_png)
    print(f"wrote {zoom_png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
