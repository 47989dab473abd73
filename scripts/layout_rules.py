"""Latch-up tie distance (LU.b) and wide-metal spacing of IHP SG13G2 on a GDS.

Prints one violation count per rule as `name = number` and the places of the
first few violations on stderr. Exits 2 when the GDS or the layer table can't
be read.
"""

import argparse
import math
import os
import pathlib
import re
import sys

import klayout.db as db

LAYERS = ["Activ", "pSD", "NWell", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]

# LU.b: every part of an N+ area outside NWell lies within this of a substrate tie
TIE_DISTANCE = 20.0

# wide-metal spacing: (layers, wider than, parallel run above, space at least)
WIDE_SPACING = [
    (["Metal1"], 0.30, 1.0, 0.22),
    (["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    (["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.60),
    (["TopMetal2"], 5.0, 50.0, 5.0),
]


def kit_layer_table():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return pathlib.Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def read_layer_table(path):
    """Drawing layer numbers by name, from a KLayout layer properties file."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise SystemExit(f"error: layer table {path}: {error.strerror}") from None
    numbers = {}
    for name, layer, datatype in re.findall(r"<name>(\w+)\.drawing[^<]*</name>\s*<source>(\d+)/(\d+)", text):
        numbers.setdefault(name, (int(layer), int(datatype)))
    missing = [name for name in LAYERS if name not in numbers]
    if missing:
        raise SystemExit(f"error: layer table {path} has no drawing layer for {', '.join(missing)}")
    return numbers


def read_layout(path, numbers):
    if not pathlib.Path(path).is_file():
        raise SystemExit(f"error: {path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise SystemExit(f"error: {path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"error: {path}: {len(tops)} top cells, expected one")
    top = tops[0]
    known = {(info.layer, info.datatype) for info in layout.layer_infos()}
    drawn = {(layer, datatype) for layer, datatype in numbers.values()}
    if not known & drawn:
        raise SystemExit(f"error: {path}: none of its layers is in the layer table")
    regions = {}
    for name in LAYERS:
        layer, datatype = numbers[name]
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        regions[name] = region.merged()
    return layout, regions


def same_cell(name, netlist):
    try:
        text = pathlib.Path(netlist).read_text()
    except OSError as error:
        raise SystemExit(f"error: netlist {netlist}: {error.strerror}") from None
    if not re.search(rf"^\.subckt\s+{re.escape(name)}\s", text, re.IGNORECASE | re.MULTILINE):
        raise SystemExit(f"error: netlist {netlist} has no subcircuit {name}, so it is not of this GDS")


def circle(radius, dbu, points=64):
    # inscribed polygon, so a tie is never counted nearer than it is
    r = radius / dbu
    return db.Polygon([db.Point(round(r * math.cos(2 * math.pi * k / points)), round(r * math.sin(2 * math.pi * k / points)))
                       for k in range(points)])


def latchup(regions, dbu):
    n_plus = (regions["Activ"] - regions["pSD"] - regions["NWell"]).merged()
    ties = (regions["Activ"] & regions["pSD"]) - regions["NWell"]
    if ties.is_empty():
        return list(n_plus.each())
    reach = ties.minkowski_sum(circle(TIE_DISTANCE, dbu)).merged()
    return list((n_plus - reach).each())


def wide_spacing(region, width, run, space, dbu):
    """Edge pairs closer than space over a parallel run above run, beside a part wider than width."""
    half = math.floor(width / dbu / 2) + 1
    wide = region.sized(-half).sized(half) & region
    if wide.is_empty():
        return []
    wide_edges = wide.edges()
    pairs = region.space_check(round(space / dbu), False, db.Metrics.Projection, None, math.floor(run / dbu) + 1, None)
    found = []
    for pair in pairs.each():
        if any(not (db.Edges([edge]) & wide_edges).is_empty() for edge in (pair.first, pair.second)):
            found.append(pair)
    return found


def where(shape, dbu):
    box = shape.bbox()
    return f"({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f})"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--layers", default=str(kit_layer_table()), help="KLayout layer properties file")
    parser.add_argument("--netlist", help="netlist extracted from the same GDS, whose subcircuit must be its top cell")
    args = parser.parse_args()

    numbers = read_layer_table(args.layers)
    layout, regions = read_layout(args.gds, numbers)
    dbu = layout.dbu
    if args.netlist:
        same_cell(layout.top_cell().name, args.netlist)

    counts = {}
    lu = latchup(regions, dbu)
    counts["lu_b"] = len(lu)
    for shape in lu[:5]:
        print(f"LU.b: N+ area beyond {TIE_DISTANCE} um of a substrate tie at {where(shape, dbu)}", file=sys.stderr)

    total = 0
    for layers, width, run, space in WIDE_SPACING:
        for name in layers:
            pairs = wide_spacing(regions[name], width, run, space, dbu)
            total += len(pairs)
            for pair in pairs[:5]:
                print(f"{name}: space under {space} um beside a line wider than {width} um at {where(pair, dbu)}",
                      file=sys.stderr)
            print(f"{name.lower()}_space_{width:g}um = {len(pairs)}")
    counts["wide_metal_space"] = total

    for name, count in counts.items():
        print(f"{name} = {count}")


if __name__ == "__main__":
    main()
