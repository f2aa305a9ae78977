import argparse
import io
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from PIL import Image

# layer colours for the picture of a drawn cell, drawing layers only
COLOURS = {
    (64, 20): 0xc8c8ff, (65, 20): 0x40a040, (65, 44): 0x80c080, (66, 20): 0xd04040, (67, 20): 0xb080d0,
    (68, 20): 0x4060ff, (69, 20): 0xe0a020, (70, 20): 0x30c0c0, (71, 20): 0xa0a0a0,
}
BARS = (5, 10, 20, 50, 100)


class PictureError(ValueError):
    pass


def port_labels(layout, top):
    """Each label of the top cell once, at the first place it was found."""
    found = {}
    for layer in layout.layer_indexes():
        for shape in top.shapes(layer).each(db.Shapes.STexts):
            text = shape.dtext
            found.setdefault(text.string, (text.x, text.y))
    if not found:
        raise PictureError("the top cell holds no port labels")
    return found


def render(path, box, pixels):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(path), False)
    view.max_hier()
    for layer, colour in COLOURS.items():
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer[0]}/{layer[1]}@1"
        properties.fill_color = properties.frame_color = colour
        properties.dither_pattern = 1 if layer[0] in (64, 71) else 5
        view.insert_layer(view.end_layers(), properties)
    view.remove_unused_layers()
    view.zoom_box(box)
    height = round(pixels * box.height() / box.width())
    buffer = io.BytesIO(view.get_pixels(pixels, height).to_png_data())
    return Image.open(buffer).convert("RGB")


def main(argv=None):
    parser = argparse.ArgumentParser(description="a small picture of a drawn cell with its port labels and a scale bar")
    parser.add_argument("gds")
    parser.add_argument("--out", required=True)
    parser.add_argument("--pixels", type=int, default=900)
    parser.add_argument("--inches", type=float, default=7.0)
    parser.add_argument("--ports", nargs="+", help="the labels to show, all of them if none are given")
    args = parser.parse_args(argv)
    try:
        if not Path(args.gds).is_file():
            raise PictureError(f"{args.gds}: no such file")
        layout = db.Layout()
        layout.read(args.gds)
        tops = layout.top_cells()
        if len(tops) != 1:
            raise PictureError(f"{args.gds} holds {len(tops)} top cells, where one was expected")
        top = tops[0]
        box = top.dbbox()
        if box.empty() or box.width() <= 0 or box.height() <= 0:
            raise PictureError(f"{args.gds}: the top cell is empty")
        labels = port_labels(layout, top)
        missing = sorted(set(args.ports or []) - set(labels))
        if missing:
            raise PictureError(f"no label {', '.join(missing)} in the top cell")
        image = render(args.gds, box, args.pixels)
    except PictureError as error:
        print(f"picture: {error}", file=sys.stderr)
        return 1

    aspect = box.height() / box.width()
    fig, axes = plt.subplots(figsize=(args.inches, args.inches * aspect + 0.6), dpi=100)
    axes.imshow(image, extent=(box.left, box.right, box.bottom, box.top), interpolation="bilinear")
    # a label that would cover another is moved down beside its point, with a leader line
    height = 0.028 * box.height()
    placed = []
    for name, (x, y) in sorted(labels.items(), key=lambda item: (-item[1][1], item[1][0])):
        if args.ports and name not in args.ports:
            continue
        half = 0.0075 * box.width() * (len(name) + 1) * 8 / args.inches
        spot = y
        while any(abs(x - other_x) < half + other_half and abs(spot - other_y) < height for other_x, other_y, other_half in placed):
            spot -= height
        placed.append((x, spot, half))
        axes.annotate(name, (x, y), xytext=(x, spot), fontsize=8, ha="center", va="center",
                      arrowprops={"arrowstyle": "-", "linewidth": 0.5} if spot != y else None,
                      bbox={"boxstyle": "round,pad=0.15", "facecolor": "white", "edgecolor": "black", "linewidth": 0.5})

    # scale bar under the lower left corner, about a fifth of the width
    length = max(bar for bar in BARS if bar <= max(box.width() / 5, BARS[0]))
    drop = 0.03 * box.height()
    axes.plot([box.left, box.left + length], [box.bottom - drop] * 2, color="black", linewidth=3)
    axes.text(box.left + length / 2, box.bottom - 2 * drop, f"{length} um", ha="center", va="top", fontsize=9)
    axes.set_xlim(box.left - 0.02 * box.width(), box.right + 0.02 * box.width())
    axes.set_ylim(box.bottom - 0.1 * box.height(), box.top + 0.02 * box.height())
    axes.set_axis_off()
    fig.tight_layout()
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=100)
    plt.close(fig)

    # cut to a small palette, which keeps the picture small in the repository
    Image.open(buffer).convert("RGB").quantize(colors=16).save(args.out, optimize=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
