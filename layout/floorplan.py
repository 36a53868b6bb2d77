"""Floorplan of the sopra_delay macro: the drawn blocks placed, and the wires between them."""

import argparse
import os
import sys
import tempfile

import klayout.db as db
from PIL import Image, ImageDraw, ImageFont

import picture

INSTANCES = {
    "bias": "bias",
    "core": "apf_pair",
    "servo": "servo",
    "buffer_p": "out_buffer",
    "buffer_n": "out_buffer",
}
GAP = 10.0

# nets between the blocks, as the macro's subcircuit connects them (instance, pin)
NETS = {
    "vbp": [("bias", "vbp"), ("core", "vbp"), ("servo", "vbp")],
    "vbn": [("bias", "vbn"), ("servo", "vbn"), ("buffer_p", "vbn"), ("buffer_n", "vbn")],
    "drain_p": [("core", "outp"), ("servo", "drain_p"), ("buffer_n", "in")],
    "drain_n": [("core", "outn"), ("servo", "drain_n"), ("buffer_p", "in")],
    "trim_p": [("servo", "trim_p"), ("core", "trim_p")],
    "trim_n": [("servo", "trim_n"), ("core", "trim_n")],
    "inp": [("core", "inp"), ("servo", "inp")],
    "inn": [("core", "inn"), ("servo", "inn")],
}

# wire capacitance, fF/um: the core's extraction gives its tracks and risers about 0.05 fF/um
WIRE_FF_PER_UM = 0.05

NET_COLOURS = ["#d00000", "#0060d0", "#008000", "#b000b0", "#c06000", "#006060", "#606000", "#404040"]


def read_block(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    pins = {}
    for layer in layout.layer_indexes():
        for shape in top.shapes(layer).each():
            if shape.is_text():
                text = shape.dtext
                pins.setdefault(text.string.lower(), (text.x, text.y))
    return top.dbbox(), pins


def place(boxes):
    """Lower-left corners in um. The core sits between the bias on its left and the servo under
    it, whose halves face the core's two ends, and the buffers stand over the core's middle,
    where its drains leave the band."""
    bias, core, servo, buffer = (boxes[name] for name in ("bias", "apf_pair", "servo", "out_buffer"))
    x_core = bias.width() + GAP
    y_core = servo.height() + GAP
    middle = x_core + core.width() / 2
    y_buffers = y_core + core.height() + GAP
    return {
        "bias": (0.0, y_core),
        "core": (x_core, y_core),
        "servo": (middle - servo.width() / 2, 0.0),
        "buffer_p": (middle + GAP / 2, y_buffers),
        "buffer_n": (middle - GAP / 2 - buffer.width(), y_buffers),
    }


def rectilinear_tree(points):
    """Prim's minimum spanning tree under the Manhattan metric; returns its edges."""
    inside = [points[0]]
    rest = list(points[1:])
    edges = []
    while rest:
        best = min(((abs(a[0] - b[0]) + abs(a[1] - b[1]), a, b) for a in inside for b in rest))
        edges.append((best[1], best[2]))
        inside.append(best[2])
        rest.remove(best[2])
    return edges


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", required=True, help="folder of the drawn blocks, BLOCK/BLOCK.gds")
    parser.add_argument("--png", required=True)
    parser.add_argument("--width", type=int, default=1400)
    args = parser.parse_args()

    cells = sorted(set(INSTANCES.values()))
    boxes, pins = {}, {}
    for cell in cells:
        boxes[cell], pins[cell] = read_block(f"{args.gds}/{cell}/{cell}.gds")
    origin = place(boxes)

    def pin_point(instance, pin):
        cell = INSTANCES[instance]
        if pin not in pins[cell]:
            raise ValueError(f"{cell} has no label {pin}")
        box = boxes[cell]
        x, y = pins[cell][pin]
        return (origin[instance][0] + x - box.left, origin[instance][1] + y - box.bottom)

    # the placed blocks as one layout, for the picture
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("sopra_delay_floorplan")
    for cell in cells:
        layout.read(f"{args.gds}/{cell}/{cell}.gds")
    for instance, cell in INSTANCES.items():
        child = layout.cell(cell)
        box = boxes[cell]
        shift = db.DTrans(origin[instance][0] - box.left, origin[instance][1] - box.bottom)
        top.insert(db.DCellInstArray(child.cell_index(), shift))
    outline = top.dbbox()

    print(f"{'net':10} {'length um':>10} {'estimate fF':>12}")
    routes = {}
    for net, ends in NETS.items():
        points = [pin_point(*end) for end in ends]
        edges = rectilinear_tree(points)
        length = sum(abs(a[0] - b[0]) + abs(a[1] - b[1]) for a, b in edges)
        routes[net] = edges
        print(f"{net:10} {length:10.1f} {length * WIRE_FF_PER_UM:12.1f}")
    print(f"macro outline: {outline.width():.1f} x {outline.height():.1f} um, "
          f"{outline.width() * outline.height():.0f} um2")
    for instance, cell in INSTANCES.items():
        print(f"{instance:10} {cell:10} at ({origin[instance][0]:.1f}, {origin[instance][1]:.1f}), "
              f"{boxes[cell].width():.1f} x {boxes[cell].height():.1f} um")

    # picture
    scratch = os.path.join(tempfile.mkdtemp(), "floorplan.gds")
    layout.write(scratch)
    view = picture.layer_view(scratch)
    margin = 0.04 * max(outline.width(), outline.height())
    frame = outline.enlarged(margin, margin)
    height = int(args.width * frame.height() / frame.width())
    view.save_image_with_options(args.png, args.width, height, 0, 0, 0, frame, False)

    image = Image.open(args.png).convert("RGB")
    scale_x = image.width / frame.width()
    scale_y = image.height / frame.height()

    def pixel(point):
        return ((point[0] - frame.left) * scale_x, image.height - (point[1] - frame.bottom) * scale_y)

    draw = ImageDraw.Draw(image)
    font = ImageFont.load_default(size=14)
    for instance, cell in INSTANCES.items():
        box = boxes[cell]
        corner_a = pixel(origin[instance])
        corner_b = pixel((origin[instance][0] + box.width(), origin[instance][1] + box.height()))
        draw.rectangle([corner_a[0], corner_b[1], corner_b[0], corner_a[1]], outline="black", width=2)
        draw.text((corner_a[0] + 4, corner_b[1] + 4), instance, fill="black", font=font)
    for index, (net, edges) in enumerate(routes.items()):
        colour = NET_COLOURS[index % len(NET_COLOURS)]
        for a, b in edges:
            bend = (b[0], a[1])
            draw.line([pixel(a), pixel(bend), pixel(b)], fill=colour, width=2)
        draw.text(pixel(edges[0][0]), net, fill=colour, font=font)

    image.save(args.png)
    picture.stamp(args.png, "make floorplan: layout/floorplan.py on the blocks that make layout draws")
    return 0


if __name__ == "__main__":
    sys.exit(main())
