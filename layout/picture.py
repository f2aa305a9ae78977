import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# layer colours for the picture of the drawn core, drawing layers only
COLOURS = {
    (64, 20): 0xc8c8ff, (65, 20): 0x40a040, (65, 44): 0x80c080, (66, 20): 0xd04040, (67, 20): 0xb080d0,
    (68, 20): 0x4060ff, (69, 20): 0xe0a020, (70, 20): 0x30c0c0, (71, 20): 0xa0a0a0,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="a small picture of a drawn cell")
    parser.add_argument("gds")
    parser.add_argument("--out", required=True)
    parser.add_argument("--pixels", type=int, default=800)
    args = parser.parse_args(argv)
    if not Path(args.gds).is_file():
        print(f"picture: {args.gds}: no such file", file=sys.stderr)
        return 1
    layout = db.Layout()
    layout.read(args.gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        print(f"picture: {args.gds} holds {len(tops)} top cells, where one was expected", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(args.gds, False)
    view.max_hier()
    for layer, colour in COLOURS.items():
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer[0]}/{layer[1]}@1"
        properties.fill_color = properties.frame_color = colour
        properties.dither_pattern = 1 if layer[0] in (64, 71) else 5
        view.insert_layer(view.end_layers(), properties)
    view.remove_unused_layers()
    view.zoom_fit()
    box = tops[0].dbbox()
    height = round(args.pixels * box.height() / box.width())
    view.save_image(args.out, args.pixels, height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
