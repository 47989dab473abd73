import argparse
import math
from pathlib import Path

import numpy as np

from meas import waves
from meas.waves import MeasError

SQRT2 = math.sqrt(2)


def read_columns(path, names):
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"{path}: no such sweep file")
    lines = [(number, line) for number, line in enumerate(path.read_text().splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasError(f"{path}: empty sweep file")

    header = [waves.net_name(column) for column in lines[0][1].split()]
    for name in names:
        if header.count(name) != 1:
            raise MeasError(f"{path}: expected one column for {name}, found {header.count(name)}")

    rows = waves.numbers(path, lines[1:], len(header))
    if len(rows) < 2:
        raise MeasError(f"{path}: fewer than two points")

    data = np.array(rows)
    return {name: data[:, header.index(name)] for name in names}


def rotate(qb, q, what="curve"):
    """Map a transfer curve in the (qb, q) plane to the 45 degree axes, u across the diagonal and w along it."""
    u = (np.asarray(qb) - np.asarray(q)) / SQRT2
    w = (np.asarray(qb) + np.asarray(q)) / SQRT2
    step = np.diff(u)
    if not (np.all(step > 0) or np.all(step < 0)):
        raise MeasError(f"{what}: not a falling transfer curve")
    order = np.argsort(u)
    return u[order], w[order]


def butterfly(qb_driven, q_driven, names=("qb sweep", "q sweep")):
    """Sides in V of the largest squares in the lobe with q high and in the lobe with q low.

    Each curve is a pair of (qb, q) arrays, the first from a sweep of qb and the second from a sweep of q.
    """
    if np.any(np.diff(qb_driven[0]) < 0):
        raise MeasError(f"{names[0]}: qb does not rise along the sweep")
    if np.any(np.diff(q_driven[1]) < 0):
        raise MeasError(f"{names[1]}: q does not rise along the sweep")
    upper_u, upper_w = rotate(*qb_driven, names[0])
    lower_u, lower_w = rotate(*q_driven, names[1])
    low = max(upper_u[0], lower_u[0])
    high = min(upper_u[-1], lower_u[-1])
    if low >= high:
        raise MeasError("the two transfer curves do not overlap")

    # both curves are piecewise linear, so the widest gap lies on a vertex of one of them
    u = np.union1d(upper_u, lower_u)
    u = u[(u >= low) & (u <= high)]
    gap = np.interp(u, upper_u, upper_w) - np.interp(u, lower_u, lower_w)

    # Split the gap between the two lobes, so the short tails beyond the stable
    # points never count as the lobe that a cell with one stable state has lost.
    upper = np.maximum.accumulate(gap)
    lower = np.maximum.accumulate(-gap[::-1])[::-1]
    smaller = np.minimum(upper, lower)
    splits = np.flatnonzero(smaller == smaller.max())
    return float(upper[splits[-1]]) / SQRT2, float(lower[splits[0]]) / SQRT2


def static_noise_margin(qb_path, q_path):
    """Smaller lobe of the butterfly. A cell with one stable state gives about zero."""
    curves = []
    for path in (qb_path, q_path):
        columns = read_columns(path, ("q", "qb"))
        curves.append((columns["qb"], columns["q"]))
    return min(butterfly(*curves, names=(str(qb_path), str(q_path))))


def write_margin(path):
    """bl level at which a stored 1 on q flips while bl is swept down."""
    columns = read_columns(path, ("bl", "q", "qb"))
    bl = columns["bl"]
    if not np.all(np.diff(bl) < 0):
        raise MeasError(f"{path}: bl does not fall at every step")
    difference = columns["q"] - columns["qb"]
    if difference[0] <= 0:
        raise MeasError(f"{path}: the cell does not hold a 1 on q at the start")

    # crossings run on the step index, since bl itself falls
    index = np.arange(bl.size, dtype=float)
    flips = waves.crossings(index, difference, 0.0, "falling")
    if flips.size == 0:
        raise MeasError(f"{path}: the cell never flips, with bl down to {bl[-1]:.4g} V")
    return float(np.interp(flips[0], index, bl))


def measure(folder):
    folder = Path(folder)
    return [
        ("read_snm_mv", 1e3 * static_noise_margin(folder / "read_qb.dat", folder / "read_q.dat")),
        ("hold_snm_mv", 1e3 * static_noise_margin(folder / "hold_qb.dat", folder / "hold_q.dat")),
        ("write_margin_mv", 1e3 * write_margin(folder / "write.dat")),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meas.margins", description="Static noise margins and write margin of the bitcell.")
    parser.add_argument("--folder", required=True, help="run folder with the sweeps of bench/margins.sp")
    arguments = parser.parse_args(argv)
    return measure(arguments.folder)


if __name__ == "__main__":
    waves.run("meas.margins", main)
