#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# layout.py    picture of the drawn column from its GDS
# ----------------------------------------------------------------------------

import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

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


def main(gds=ROOT / "build/gds/column.gds", png=HERE / "column_layout.png"):
    if not pathlib.Path(gds).is_file():
        print(f"layout.py: {gds} does not exist, run make gds", file=sys.stderr)
        return 1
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
    view.zoom_fit()
    view.save_image(str(png), 220, 1600)
    print(f"wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
