"""Picture of the drawn replica core for the README."""

import argparse
import pathlib

import klayout.db as db
import klayout.lay as lay

# layer, colour, stipple (0 solid, 1 hollow, others hatched)
LAYERS = [
    ("31/0", 0xb8c8e8, 1, "NWell"),
    ("1/0", 0x2e9e3e, 5, "Activ"),
    ("14/0", 0xe0a040, 1, "pSD"),
    ("5/0", 0xd03030, 0, "GatPoly"),
    ("6/0", 0x202020, 0, "Cont"),
    ("8/0", 0x3060d0, 9, "Metal1"),
    ("19/0", 0x101080, 0, "Via1"),
    ("10/0", 0xc040c0, 10, "Metal2"),
    ("29/0", 0x602060, 0, "Via2"),
    ("30/0", 0x20a0a0, 11, "Metal3"),
]

parser = argparse.ArgumentParser(description=__doc__)
parser.add_argument("gds", nargs="?", default="build/layout/replica_core.gds")
parser.add_argument("png", nargs="?", default="doc/replica_core_layout.png")
parser.add_argument("--width", type=int, default=700)
args = parser.parse_args()

if not pathlib.Path(args.gds).is_file():
    raise SystemExit(f"error: {args.gds}: no such file (make layout)")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(args.gds, False)
view.clear_layers()
for source, colour, stipple, name in LAYERS:
    node = lay.LayerPropertiesNode()
    node.source = source
    node.name = name
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = stipple
    node.transparent = False
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.zoom_fit()

bbox = view.cellview(0).layout().top_cells()[0].dbbox().enlarged(1.0, 1.0)
height = round(args.width * bbox.height() / bbox.width())
view.save_image_with_options(args.png, args.width, height, 0, 0, 0, bbox, False)
print(f"wrote {args.png} ({pathlib.Path(args.png).stat().st_size // 1024} kB)")
