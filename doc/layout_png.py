"""Make the layout pictures of doc/ from the built GDS files (made by `make layout`).

Run with $PYTHON_EXE, which has the klayout module: `$PYTHON_EXE doc/layout_png.py`.
"""

import argparse
import os

import klayout.lay as lay

# GDS layer, datatype, fill colour, frame colour, dither pattern (0 solid, 1 hollow, 5 sparse)
LAYERS = [
    ("deep n-well", 64, 18, 0xd0d0ff, 0x7070c0, 1),
    ("n-well", 64, 20, 0xe8e0a0, 0xa09040, 5),
    ("diffusion", 65, 20, 0x40c040, 0x208020, 0),
    ("tap", 65, 44, 0x90e090, 0x40a040, 0),
    ("poly", 66, 20, 0xe03030, 0xa01010, 0),
    ("li", 67, 20, 0x8080ff, 0x4040c0, 5),
    ("metal1", 68, 20, 0x3070ff, 0x1040c0, 5),
    ("metal2", 69, 20, 0xff60ff, 0xc020c0, 5),
    ("metal3", 70, 20, 0x20c0c0, 0x108080, 5),
    ("capm", 89, 44, 0xffa020, 0xc06000, 5),
    ("metal4", 71, 20, 0x909090, 0x404040, 1),
]


# built GDS, picture and its width in pixels
PICTURES = [
    ("build/musth_core.gds", "doc/layout.png", 1600),
    ("build/clkgen/clkgen.gds", "doc/layout_clkgen.png", 800),
    ("build/trimdac/trimdac.gds", "doc/layout_trimdac.png", 1200),
    ("build/bias/bias.gds", "doc/layout_bias.png", 800),
]


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gds", help="one GDS file in place of the list")
    parser.add_argument("--out", help="its picture")
    parser.add_argument("--width", type=int, default=1600)
    args = parser.parse_args()
    if args.gds:
        picture(args.gds, args.out or "layout.png", args.width)
        return
    for gds, out, width in PICTURES:
        picture(os.path.join(root, gds), os.path.join(root, out), width)


def picture(gds, out, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    for name, layer, datatype, fill, frame, dither in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = "%d/%d@1" % (layer, datatype)
        props.name = name
        props.fill_color = fill
        props.frame_color = frame
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)
    cell = view.cellview(0).layout().top_cell()
    box = cell.dbbox().enlarged(2.0, 2.0)
    height = int(width * box.height() / box.width())
    view.save_image_with_options(out, width, height, 1, 1, 0, box, False)


if __name__ == "__main__":
    main()
