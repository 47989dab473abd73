#!/usr/bin/env python3
import argparse
import csv
import fnmatch
import math
import pathlib
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent

# meas lives at the project root, which is not on the path of a script in scripts/
sys.path.insert(0, str(ROOT))
from meas import access, waves, wake  # noqa: E402
from meas.waves import MeasError, dout  # noqa: E402

SIZE = (6.4, 4.0)
DPI = 100

SAMPLE_CORNER = "ss"
DELAYS = (("sae_cascade_ns", "cascade"), ("sae_conventional_ns", "conventional reference"))
SIGMA_ROWS = ("sae_sigma_cascade", "sae_sigma_conventional")
SIGMA_GOAL = "sae_sigma_ratio"

BAR_RUNS = ("tt", "ss", "ff", "sf", "fs", "tt_vdd_0.9")
BAR_ROWS = ("bl_differential_floor", "bl_differential_floor_0v9")
FLOOR_ROW = "bl_differential_floor"
CEILING_ROW = "bl_differential_ceiling"
SPEC_ROW = "bl_differential"

READ_RUN = ("read", "ss_temp_-40")
WAKE_RUN = ("wake", "ss_temp_-40")
READ_ROWS = ("access_time",)
WORDLINES = "xdut.wl[0-9]*"
WAKE_ROWS = ("wake_time",)
READ_WINDOW = (-0.5e-9, 6.5e-9)
WAKE_LEAD = 4e-9
WAKE_TAIL = 6e-9

NETLISTS = {"schematic": "schematic", "layout": "extracted layout"}


class PlotError(Exception):
    pass


# run logs

def figure(log, name):
    log = pathlib.Path(log)
    if not log.is_file():
        raise PlotError(f"{log}: no such run log")
    found = re.findall(rf"^\s*{re.escape(name)}\s*=(.*)$", log.read_text(errors="replace"), re.M)
    if not found:
        raise PlotError(f"{log}: no figure {name}")
    if len(found) > 1:
        raise PlotError(f"{log}: figure {name} is printed {len(found)} times")
    text = found[0].strip()
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{log}: {name} = {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{log}: {name} = {text!r} is not finite")
    return value


def sense_samples(run, corner=SAMPLE_CORNER):
    folder = pathlib.Path(run) / "spec" / "sense"
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such folder, so the sense bench has not run")
    numbers = {}
    for path in folder.glob(f"{corner}_sample_*"):
        match = re.fullmatch(rf"{re.escape(corner)}_sample_(\d+)", path.name)
        if match:
            numbers[int(match.group(1))] = path
    if len(numbers) < 2:
        raise PlotError(f"{folder}: {len(numbers)} mismatch samples at {corner}, at least 2 are needed")
    missing = sorted(set(range(1, max(numbers) + 1)) - set(numbers))
    if missing:
        raise PlotError(f"{folder}: sample folders {', '.join(map(str, missing))} at {corner} are missing")

    delays = {name: [] for name, _ in DELAYS}
    for number in sorted(numbers):
        for name in delays:
            delays[name].append(figure(numbers[number] / "run.log", name))
    return {name: np.array(values) for name, values in delays.items()}


def sigma(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise PlotError("a sigma needs at least two samples")
    return float(values.std(ddof=1))


# configuration and values

def load_config(path, root=ROOT):
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such configuration")
    with path.open("rb") as handle:
        config = tomllib.load(handle)
    merged = {"corner": [], "spec": [], "goal": [], "cell": []}
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for key, entries in load_config(pathlib.Path(root) / include, root).items():
            merged[key] += entries
    for key in merged:
        merged[key] += config.get(key, [])
    return merged


def entry(config, key, name, field="name"):
    found = [one for one in config[key] if one.get(field) == name]
    if len(found) != 1:
        raise PlotError(f"configuration: {len(found)} [[{key}]] entries with {field} {name}")
    return found[0]


def bound(config, key, name, side, field="name"):
    one = entry(config, key, name, field)
    if side not in one:
        raise PlotError(f"configuration: [[{key}]] {name} has no {side}")
    return float(one[side])


def conditions(config, run_name):
    """Corner, supply and temperature of a run folder such as ss_temp_-40 or tt_vdd_0.9."""
    corner, *settings = re.split(r"_(?=vdd_|temp_|sample_)", run_name)
    one = entry(config, "corner", corner)
    vdd, temp = float(one["vdd"]), float(one["temp"])
    for setting in settings:
        name, _, text = setting.partition("_")
        try:
            value = float(text)
        except ValueError:
            raise PlotError(f"run folder {run_name}: {setting} is not a setting") from None
        if name == "vdd":
            vdd = value
        elif name == "temp":
            temp = value
    return corner, vdd, temp


def describe(config, run_name):
    corner, vdd, temp = conditions(config, run_name)
    return f"{corner}, {vdd:g} V, {temp:g} C"


def read_values(run):
    path = pathlib.Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value", "netlist"} - set(reader.fieldnames or ())
        if missing:
            raise PlotError(f"{path}: no column {', '.join(sorted(missing))}")
        return list(reader)


def netlist_of(values, rows, config, source):
    kinds = sorted({line["netlist"] for line in values if line["row"] in rows})
    if not kinds:
        raise PlotError(f"{source}: no value of {' or '.join(rows)}, so the netlist is unknown")
    extracted = [one["name"] for one in config["cell"] if one.get("layout")]
    # signoff labels a models run "schematic" while its drawn cells are
    # extracted, which their extraction folders in the run show
    drawn = [name for name in extracted if (pathlib.Path(source) / "cells" / name / "flat.spice").is_file()]
    words = []
    for kind in kinds:
        if kind == "schematic" and drawn:
            words.append(", ".join([f"{name} extracted" for name in drawn] + ["rest schematic"]))
        elif kind == "configured":
            words.append(", ".join(["schematic"] + [f"{name} extracted" for name in extracted]))
        elif kind in NETLISTS:
            words.append(NETLISTS[kind])
        else:
            raise PlotError(f"{source}: netlist {kind!r} of {' or '.join(rows)} is not known")
    return " and ".join(words)


def row_value(values, row, source):
    found = [line for line in values if line["row"] == row]
    if len(found) != 1:
        raise PlotError(f"{source}: {len(found)} values of row {row}, one expected")
    try:
        return float(found[0]["value"])
    except ValueError:
        raise PlotError(f"{source}: row {row} has value {found[0]['value']!r}") from None


def save(fig, path, source):
    fig.savefig(path, dpi=DPI, metadata={"Source": str(source)})
    plt.close(fig)


# sense-enable histogram

def plot_histogram(run, out, config):
    delays = sense_samples(run)
    values = read_values(run)
    sigmas = {name: sigma(delays[name]) for name, _ in DELAYS}

    # the sigmas must be the ones that signoff judged from the same logs
    for (name, _), row in zip(DELAYS, SIGMA_ROWS):
        judged = row_value(values, row, run)
        if not math.isclose(sigmas[name], judged, rel_tol=1e-6):
            raise PlotError(f"{run}: sigma of {name} is {sigmas[name]:.6g} ns, but values.csv gives {judged:.6g} ns")
    ratio = sigmas[DELAYS[0][0]] / sigmas[DELAYS[1][0]]
    goal = bound(config, "goal", SIGMA_GOAL, "max", field="figure")
    count = len(delays[DELAYS[0][0]])

    everything = np.concatenate(list(delays.values()))
    edges = np.linspace(everything.min(), everything.max(), 26)
    fig, axes = plt.subplots(figsize=SIZE)
    for (name, label), color in zip(DELAYS, ("tab:blue", "tab:orange")):
        axes.hist(delays[name], bins=edges, color=color, alpha=0.25)
        axes.hist(delays[name], bins=edges, color=color, histtype="step", linewidth=1.6,
                  label=rf"{label}, $\sigma$ = {sigmas[name] * 1e3:.1f} ps")
    axes.set_xlabel("sense-enable delay (ns)")
    axes.set_ylabel("samples")
    axes.set_title(f"{describe(config, SAMPLE_CORNER)}, {count} mismatch samples, "
                   f"{netlist_of(values, SIGMA_ROWS, config, run)}", fontsize=10)
    axes.legend(title=rf"$\sigma$ ratio {ratio:.3f} (goal {goal:g})", fontsize=9, title_fontsize=9)
    fig.tight_layout()
    save(fig, pathlib.Path(out) / "sae_histogram.png", run)
    return {"samples": count, "sigma_ns": sigmas, "ratio": ratio}


# bitline differential bars

def order_bars(pairs):
    found = {}
    for name, value in pairs:
        if name in found:
            raise PlotError(f"run {name} appears twice")
        found[name] = value
    missing = [name for name in BAR_RUNS if name not in found]
    if missing:
        raise PlotError(f"no bitline differential for {', '.join(missing)}")
    return [(name, found[name]) for name in BAR_RUNS]


def plot_bars(run, out, config):
    folder = pathlib.Path(run) / "spec" / "sense"
    pairs = order_bars((name, figure(folder / name / "run.log", "dv_mv")) for name in BAR_RUNS)
    values = read_values(run)
    floor = bound(config, "spec", FLOOR_ROW, "min")
    limit = bound(config, "spec", SPEC_ROW, "min")
    ceiling = bound(config, "spec", CEILING_ROW, "max")
    # the ceiling is a share of the supply, so each run has its own
    ceilings = [1e3 * ceiling * conditions(config, name)[1] for name, _ in pairs]

    fig, axes = plt.subplots(figsize=SIZE)
    labels = [describe(config, name).replace(", ", "\n", 1) for name, _ in pairs]
    bars = axes.bar(labels, [value for _, value in pairs], color="tab:blue", width=0.6)
    axes.bar_label(bars, fmt="%.0f", fontsize=8)
    axes.scatter(labels, ceilings, marker="_", s=900, color="tab:orange", linewidths=2,
                 label=f"project ceiling, {ceiling:g} of the supply", zorder=3)
    axes.axhline(floor, color="tab:red", linestyle="--", linewidth=1.2, label=f"project floor, {floor:g} mV")
    axes.axhline(limit, color="black", linestyle=":", linewidth=1.2,
                 label=rf"specification, mean $-$ 3$\sigma$ at ss, {limit:g} mV")
    axes.set_ylabel("bitline differential at sense-enable (mV)")
    axes.set_title(f"Nominal bitline differential, {netlist_of(values, BAR_ROWS, config, run)}", fontsize=10)
    axes.tick_params(axis="x", labelsize=8)
    axes.set_ylim(0, max(max(value for _, value in pairs), max(ceilings)) * 1.3)
    axes.legend(loc="upper center", ncol=2, fontsize=8)
    fig.tight_layout()
    save(fig, pathlib.Path(out) / "bl_differential.png", run)
    return {"runs": [name for name, _ in pairs], "dv_mv": [value for _, value in pairs], "floor": floor, "limit": limit,
            "ceilings_mv": ceilings}


# waveforms

def find_waves(folders, bench, run_name, nets):
    """The first folder whose waveform of this run holds every net that the plot needs."""
    refused = []
    for folder in folders:
        path = pathlib.Path(folder) / "spec" / bench / run_name / f"{bench}.dat"
        if not path.is_file():
            refused.append(f"{path}: no such file")
            continue
        wave = waves.read(path)
        lacking = [net for net in nets if not fnmatch.filter(wave.nets, net)]
        if lacking:
            refused.append(f"{path}: no column for {', '.join(lacking)}")
            continue
        return folder, wave
    raise PlotError("no waveform to plot: " + "; ".join(refused))


def trace(axes, wave, name, shift, window, label, **style):
    # one sample either side of the window, so the axis limits cut every line
    first = max(int(np.searchsorted(wave.time, window[0])) - 1, 0)
    last = int(np.searchsorted(wave.time, window[1], side="right")) + 1
    keep = slice(first, last)
    axes.plot((wave.time[keep] - shift) * 1e9, wave.net(name)[keep], label=label, linewidth=1.3, **style)


def first_read(reads):
    rows = waves.read_table(reads, ("edge_ns", "data", "previous"))
    number, row = rows[0]
    edge = waves.parse_time_ns(reads, number, row["edge_ns"])
    data = waves.parse_word(reads, number, row["data"])
    previous = waves.parse_word(reads, number, row["previous"])
    changed = data ^ previous
    if not changed:
        raise PlotError(f"{reads}:{number}: data equals previous, so no dout bit changes")
    index = (changed & -changed).bit_length() - 1
    return edge, index


def plot_read(folders, out, config, reads):
    near, index = first_read(reads)
    folder, wave = find_waves(folders, *READ_RUN, ["clk", "vdd", WORDLINES, "xdut.rwl1", "xdut.sae", "xdut.done", "xdut.pre_n",
                                                   dout(index)])
    threshold = wave.threshold()
    edge = access.clock_edge(wave, wave.crossings("clk", threshold, "rising"), near, str(reads))
    window = (edge + READ_WINDOW[0], edge + READ_WINDOW[1])
    wave.check_time(window[0], "start of the read window")
    wave.check_time(window[1], "end of the read window")

    # the wordline of the read is the one that rises after this edge
    risen = [name for name in fnmatch.filter(wave.nets, WORDLINES)
             if wave.crossings(name, threshold, "rising", after=edge, until=window[1]).size]
    if len(risen) != 1:
        raise PlotError(f"{wave.path}: {len(risen)} saved wordlines rise after the edge at {edge * 1e9:g} ns, one expected")
    wordline = risen[0]
    values = read_values(folder)

    fig, axes = plt.subplots(figsize=SIZE)
    trace(axes, wave, "clk", edge, window, "clk", color="0.6")
    trace(axes, wave, wordline, edge, window, wordline.split(".")[-1], color="tab:blue")
    trace(axes, wave, "xdut.rwl1", edge, window, "rwl1", color="tab:green", linestyle="--")
    trace(axes, wave, "xdut.sae", edge, window, "sae", color="tab:red")
    trace(axes, wave, "xdut.done", edge, window, "done", color="tab:orange", linestyle=":")
    trace(axes, wave, "xdut.pre_n", edge, window, "pre_n", color="tab:purple", linestyle="-.")
    trace(axes, wave, dout(index), edge, window, dout(index), color="black")
    axes.set_xlabel("time from the clk edge (ns)")
    axes.set_ylabel("V")
    axes.set_xlim((window[0] - edge) * 1e9, (window[1] - edge) * 1e9)
    axes.set_title(f"Read, {describe(config, READ_RUN[1])}, {netlist_of(values, READ_ROWS, config, folder)}", fontsize=10)
    axes.legend(loc="center left", fontsize=8)
    axes.grid(alpha=0.3)
    fig.tight_layout()
    save(fig, pathlib.Path(out) / "read_ss_cold.png", folder)
    return {"folder": folder, "edge": edge, "wordline": wordline, "bit": index}


def first_case(cases):
    rows = waves.read_table(cases, ("case", "start_ns", "end_ns", "read_edge_ns", "data"))
    number, row = rows[0]
    times = [waves.parse_time_ns(cases, number, row[key]) for key in ("start_ns", "end_ns", "read_edge_ns")]
    data = waves.parse_word(cases, number, row["data"])
    if not data:
        raise PlotError(f"{cases}:{number}: data is 0, so no dout bit rises after the wake-up")
    return row["case"], *times, data, f"{cases}:{number}"


def plot_wake(folders, out, config, cases):
    case, start, end, read_edge, data, where = first_case(cases)
    index = (data & -data).bit_length() - 1
    folder, wave = find_waves(folders, *WAKE_RUN, ["clk", "vdd", "pd", "ready", "xdut.vddp", dout(index)])
    threshold = wave.threshold()
    try:
        wake_ns, first_data_ns = wake.measure_case(wave, threshold, case, start, end, read_edge, data, where)
    except MeasError as error:
        raise PlotError(str(error)) from None
    release = float(wave.crossings("pd", threshold, "falling", after=start, until=end)[0])
    window = (release - WAKE_LEAD, release + first_data_ns * 1e-9 + WAKE_TAIL)
    wave.check_time(window[0], "start of the wake window")
    wave.check_time(window[1], "end of the wake window")
    values = read_values(folder)

    fig, axes = plt.subplots(figsize=SIZE)
    trace(axes, wave, "clk", release, window, "clk", color="0.6")
    trace(axes, wave, "pd", release, window, "pd", color="tab:purple")
    trace(axes, wave, "xdut.vddp", release, window, "vddp", color="tab:orange")
    trace(axes, wave, "ready", release, window, "ready", color="tab:blue")
    trace(axes, wave, dout(index), release, window, dout(index), color="black")
    level = threshold * 1.25
    axes.annotate("", xy=(wake_ns, level), xytext=(0, level), arrowprops={"arrowstyle": "<->", "color": "tab:blue"})
    axes.text(wake_ns / 2, level + 0.03, f"wake-up {wake_ns:.2f} ns", ha="center", va="bottom", fontsize=9, color="tab:blue")
    axes.set_xlabel("time from the pd release (ns)")
    axes.set_ylabel("V")
    axes.set_xlim((window[0] - release) * 1e9, (window[1] - release) * 1e9)
    axes.set_title(f"Wake-up, {describe(config, WAKE_RUN[1])}, {netlist_of(values, WAKE_ROWS, config, folder)}", fontsize=10)
    axes.legend(loc="center right", fontsize=8)
    axes.grid(alpha=0.3)
    fig.tight_layout()
    save(fig, pathlib.Path(out) / "wake.png", folder)
    return {"folder": folder, "wake_ns": wake_ns, "bit": index}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plots", description="Datasheet plots from a signoff run folder.")
    parser.add_argument("--run", required=True, help="folder that signoff run or signoff sim wrote")
    parser.add_argument("--waves", action="append", default=[], help="further run folder for the waveforms, in order")
    parser.add_argument("--out", required=True, help="folder for the PNG files")
    parser.add_argument("--config", default="signoff/sram16x16.toml")
    parser.add_argument("--reads", default="bench/read_access.csv")
    parser.add_argument("--cases", default="bench/wake_cases.csv")
    args = parser.parse_args(argv)

    try:
        for folder in [args.run, *args.waves]:
            if not pathlib.Path(folder).is_dir():
                raise PlotError(f"{folder}: no such run folder")
        if not pathlib.Path(args.out).is_dir():
            raise PlotError(f"{args.out}: no such output folder")
        config = load_config(args.config)
        folders = [args.run, *args.waves]

        histogram = plot_histogram(args.run, args.out, config)
        sigmas = histogram["sigma_ns"]
        print(f"sae_histogram.png from {args.run}: {histogram['samples']} samples, sigma "
              + ", ".join(f"{name} {value:.4f} ns" for name, value in sigmas.items())
              + f", ratio {histogram['ratio']:.3f}")
        bars = plot_bars(args.run, args.out, config)
        print(f"bl_differential.png from {args.run}: "
              + ", ".join(f"{name} {value:g} mV" for name, value in zip(bars["runs"], bars["dv_mv"])))
        read = plot_read(folders, args.out, config, args.reads)
        print(f"read_ss_cold.png from {read['folder']}: edge {read['edge'] * 1e9:.2f} ns, {read['wordline']}, {dout(read['bit'])}")
        woken = plot_wake(folders, args.out, config, args.cases)
        print(f"wake.png from {woken['folder']}: pd to ready {woken['wake_ns']:.3f} ns, {dout(woken['bit'])}")
    except (PlotError, MeasError) as error:
        print(f"plots: error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
