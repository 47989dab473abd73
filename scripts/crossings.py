#!/usr/bin/env python3
"""Tables of the runs outside CI, from the folders that signoff sim writes.

python3 scripts/crossings.py table [--config crossings/crossings.toml] [--runs build/signoff]
python3 scripts/crossings.py power-up [--runs build/signoff]

table prints Markdown tables of the crossings, the power-down current by
part, the cell read current and the CPU time of every run. power-up prints the
figures of the power-up run and fails unless ready rose within the
specification's wake-up time and the read returned the written word. Both
fail on a missing folder, row or value.
"""

import argparse
import csv
import math
import pathlib
import re
import sys
import tomllib

CROSSINGS = ("ss", "ff_hot_low", "ss_bcs", "ff_wcs")
CROSSING_BENCHES = ("sense", "read", "power", "control")
SPLIT_POINTS = ("tt", "ss_hot", "ff_hot", "fs_high_hot")
SPLIT_PARTS = ("array", "header", "sequencer", "isolation", "decap")
CELL_POINTS = ("tt", "ss", "ff", "sf", "fs", "ss_hot", "ff_hot")
REPLICA_BAND = 0.10
WAKE_LIMIT_NS = 20.0


class CrossingsError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise CrossingsError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise CrossingsError(f"{where}: {text!r} is not a finite number")
    return value


def read_values(path):
    """Row values of one signoff sim folder, as {(row, where): value}."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CrossingsError(f"{path}: no such file, so the bench has not run")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value"} - set(reader.fieldnames or ())
        if missing:
            raise CrossingsError(f"{path}: no column {', '.join(sorted(missing))}")
        values = {}
        for number_, line in enumerate(reader, 2):
            where = f"{path}:{number_}"
            key = (line["row"], line["where"])
            if key in values:
                raise CrossingsError(f"{where}: row {key[0]} at {key[1]} appears twice")
            values[key] = number(line["value"], where)
    return values


def value(values, row, where, source):
    try:
        return values[(row, where)]
    except KeyError:
        raise CrossingsError(f"{source}: no value of row {row} at {where}") from None


def spread(ratios):
    """Largest over smallest ratio, less one."""
    ratios = list(ratios)
    if not ratios:
        raise CrossingsError("no ratios to compare")
    if min(ratios) <= 0:
        raise CrossingsError(f"ratio {min(ratios):g} is not positive")
    return max(ratios) / min(ratios) - 1


def mismatch_pct(parts, total):
    """Sum of the parts against the total, in percent of the total."""
    if total <= 0:
        raise CrossingsError(f"total {total:g} is not positive")
    return 100 * (sum(parts) - total) / total


def status(figure, low, high):
    if low is None and high is None:
        return "no limit"
    if (low is not None and figure < low) or (high is not None and figure > high):
        return "missed"
    return "met"


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    return ""


def load_config(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise CrossingsError(f"{path}: no such configuration")
    config = tomllib.loads(path.read_text())
    corners = {corner["name"]: corner for corner in config.get("corner", [])}
    rows = {row["name"]: row for row in config.get("spec", [])}
    return config.get("name", path.stem), corners, rows


def corner_text(corner):
    text = f"{corner['process']}, {corner['vdd']:.2f} V, {corner['temp']} C"
    if corner.get("cap"):
        text += f", {corner['cap']} passives"
    return text


def folder(runs, name, bench):
    return pathlib.Path(runs) / f"{name}.sim.{bench}" / "spec"


def cpu_seconds(log):
    found = re.findall(r"Total analysis time \(seconds\) = ([0-9.]+)", log.read_text(errors="replace"))
    if not found:
        raise CrossingsError(f"{log}: no analysis time, so the run did not finish")
    return float(found[-1])


def crossing_table(name, corners, rows, runs, out):
    out.append("| Crossing | Bench | Figure | Value | Unit | Limit | Status |")
    out.append("|---|---|---|---|---|---|---|")
    for bench in CROSSING_BENCHES:
        bench_rows = [row for row in rows.values() if row["figure"].startswith(bench + ".")
                      and set(CROSSINGS) <= set(row.get("corners", ()))]
        if not bench_rows:
            continue
        source = folder(runs, name, bench) / "values.csv"
        values = read_values(source)
        for corner in CROSSINGS:
            for row in bench_rows:
                figure = value(values, row["name"], corner, source)
                low, high = row.get("min"), row.get("max")
                out.append(
                    f"| {corner} ({corner_text(corners[corner])}) | {bench} | {row['figure'].split('.', 1)[1]} "
                    f"| {figure:.4g} | {row.get('unit', '')} | {limit_text(low, high)} | {status(figure, low, high)} |"
                )


def split_table(name, corners, runs, out):
    source = folder(runs, name, "power_split") / "values.csv"
    values = read_values(source)
    power_source = folder(runs, name, "power") / "values.csv"
    power = read_values(power_source) if power_source.is_file() else {}
    out.append("| Point | Array and replica, uA | Header, uA | Sequencer, uA "
               "| Isolation gates, uA | Decoupling, uA | Sum of parts, uA | Split bench total, uA | Power bench, uA "
               "| Sum against power bench | VDDP current, header to periphery, uA |")
    out.append("|---|---|---|---|---|---|---|---|---|---|---|")
    for corner in SPLIT_POINTS:
        parts = [value(values, f"split_{part}", corner, source) for part in SPLIT_PARTS]
        periphery = value(values, "split_periphery", corner, source)
        total = value(values, "split_total", corner, source)
        total_pct = mismatch_pct(parts, total)
        if abs(total_pct) > 1:
            raise CrossingsError(f"{source}: parts at {corner} add up to {total_pct:+.2f} % of the split total")
        if ("crossing_pd_current", corner) in power:
            bench_total = power[("crossing_pd_current", corner)]
            against = f"{mismatch_pct(parts, bench_total):+.1f} %"
            bench_text = f"{bench_total:.4g}"
        else:
            against = "not run"
            bench_text = "not run"
        cells = " | ".join(f"{part:.4g}" for part in parts)
        out.append(f"| {corner} ({corner_text(corners[corner])}) | {cells} | {sum(parts):.4g} | {total:.4g} "
                   f"| {bench_text} | {against} | {periphery:.4g} |")


def cell_table(name, corners, runs, out):
    source = folder(runs, name, "cell_current") / "values.csv"
    values = read_values(source)
    out.append("| Point | Array cell, uA | Replica cell, uA | Replica over array | "
               "Pass gate alone, uA | Pass gate alone over array |")
    out.append("|---|---|---|---|---|---|")
    ratios = []
    old_ratios = []
    for corner in CELL_POINTS:
        cell = value(values, "cell_current", corner, source)
        replica = value(values, "replica_current", corner, source)
        ratio = value(values, "replica_ratio", corner, source)
        old = value(values, "old_replica_current", corner, source)
        old_ratio = value(values, "old_replica_ratio", corner, source)
        ratios.append(ratio)
        old_ratios.append(old_ratio)
        out.append(f"| {corner} ({corner_text(corners[corner])}) | {cell:.4g} | {replica:.4g} | {ratio:.4f} "
                   f"| {old:.4g} | {old_ratio:.4f} |")
    out.append("")
    within = "within" if spread(ratios) <= REPLICA_BAND else "outside"
    out.append(f"Replica over array cell current spans {min(ratios):.4f} to {max(ratios):.4f}, a spread of "
               f"{100 * spread(ratios):.2f} %, {within} the {100 * REPLICA_BAND:g} % band. With the storage node "
               f"tied to VSS it spans {min(old_ratios):.4f} to {max(old_ratios):.4f} ({100 * spread(old_ratios):.2f} %).")


def cpu_table(name, runs, out):
    logs = sorted(pathlib.Path(runs).glob(f"{name}.sim.*/spec/*/*/run.log"))
    if not logs:
        raise CrossingsError(f"{runs}: no run.log of {name}")
    out.append("| Bench | Point | CPU s |")
    out.append("|---|---|---|")
    for log in logs:
        out.append(f"| {log.parent.parent.name} | {log.parent.name} | {cpu_seconds(log):.1f} |")


def table(config, runs):
    name, corners, rows = load_config(config)
    out = ["## Crossings", ""]
    crossing_table(name, corners, rows, runs, out)
    out += ["", "## Power-down current by part", ""]
    split_table(name, corners, runs, out)
    out += ["", "## Cell read current", ""]
    cell_table(name, corners, runs, out)
    out += ["", "## CPU time", ""]
    cpu_table(name, runs, out)
    return "\n".join(out)


def power_up(config, runs):
    name, _, _ = load_config(config)
    source = folder(runs, name, "power_up") / "values.csv"
    values = read_values(source)
    wake = value(values, "power_up_wake", "tt", source)
    errors = value(values, "power_up_errors", "tt", source)
    report = f"power-up at tt: wake_ns = {wake:g}, errors = {errors:g}"
    if errors != 0:
        raise CrossingsError(f"{report}: the read after the power-up returned {errors:g} wrong bits")
    if not 0 < wake <= WAKE_LIMIT_NS:
        raise CrossingsError(f"{report}: wake-up is not within {WAKE_LIMIT_NS:g} ns")
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="crossings.py", description="Tables of the runs outside CI.")
    parser.add_argument("what", choices=("table", "power-up"))
    parser.add_argument("--config", default="crossings/crossings.toml")
    parser.add_argument("--runs", default="build/signoff")
    arguments = parser.parse_args(argv)
    try:
        if arguments.what == "table":
            print(table(arguments.config, arguments.runs))
        else:
            print(power_up(arguments.config, arguments.runs))
    except CrossingsError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
