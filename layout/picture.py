"""Renders a drawn block to a small PNG for the datasheet."""

import argparse
import os
import sys

import klayout.lay as lay
from PIL import Image, ImageDraw, ImageFont

# layer, colour and pattern in drawing order, bottom to top
LAYERS = [
    ("64/18", "#7f7fff", 0),   # deep n-well
    ("64/20", "#c0c0ff", 0),   # n-well
    ("65/20", "#00c000", 0),   # diffusion
    ("65/44", "#008000", 0),   # tap, for the guard rings
    ("66/20", "#ff4040", 0),   # poly
    ("67/20", "#a0a040", 0),   # local interconnect
    ("68/20", "#4080ff", 0),   # metal1
    ("69/20", "#ff60ff", 0),   # metal2
    ("70/20", "#40c0c0", 0),   # metal3
    ("89/44", "#ffa040", 0),   # MIM
    ("71/20", "#c08000", 0),   # metal4
]


def layer_view(gds):
    """A KLayout view of gds with the layers drawn in the colours above."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds)
    view.max_hier()
    view.clear_layers()
    for spec, colour, _ in LAYERS:
        layer, datatype = (int(part) for part in spec.split("/"))
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 1
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    return view


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1400)
    args = parser.parse_args()

    view = layer_view(args.gds)
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    height = max(200, int(args.width * box.height() / box.width()))
    view.save_image(args.png, args.width, height)
    block = os.path.splitext(os.path.basename(args.gds))[0]
    stamp(args.png, f"make layout-picture: {block} as layout/{block}.tcl draws it")


def stamp(png, text):
    picture = Image.open(png).convert("RGB")
    band = 18
    stamped = Image.new("RGB", (picture.width, picture.height + band), "white")
    stamped.paste(picture, (0, 0))
    ImageDraw.Draw(stamped).text((4, picture.height + 3), text, fill="grey",
                                 font=ImageFont.load_default(size=11))
    stamped.save(png)


if __name__ == "__main__":
    sys.exit(main())
