"""Design points of the replica path, built as copies of the project and simulated.

A point sets the replica cells a half (k), INV1 and the SAE driver's stages.
Its copy under build/tradeoff/NAME gets the replica core's and the
reference's netlists for k, the inverter and driver netlists, and the core
drawn by layout/replica_core.tcl from REPLICA_CELLS and REPLICA_STAGES. The
reference's match_load is found by a secant search on the nominal sense bench
at ss, then the sense bench runs 200 mismatch samples at ss, nominal at ff,
the read bench at ss and -40 C and the power bench at tt. The table goes to
build/tradeoff/table.csv. Exits 1 when a run gives no figure.

    python3 scripts/tradeoff.py build k4 --cells 4 --inverter 1.2,2,0.3,1 --driver 1.6,2,3.2,4 16,8,2,2
    python3 scripts/tradeoff.py run k4
    python3 scripts/tradeoff.py table k1 k2 k4
"""

import argparse
import csv
import json
import os
import pathlib
import re
import shutil
import statistics
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
POINTS = ROOT / "build" / "tradeoff"
CONFIG = "signoff/sram16x16.toml"
HALF_ROWS = 8


def stage(text):
    p_width, p_fingers, n_width, n_fingers = text.split(",")
    return (float(p_width), int(p_fingers), float(n_width), int(n_fingers))


def core_netlist(cells):
    lines = [".subckt replica_core rwl1 rpre_n sae VDD VDDP VSS"]
    halves = [("rbl1", "rwl1", "Xinv1 rbl1 rwl2 VDDP VSS rbl_inverter"),
              ("rbl2", "rwl2", "Xsaed rbl2 sae VDDP VSS sae_driver")]
    for half, (bitline, wordline, load) in enumerate(halves, 1):
        for row in range(HALF_ROWS):
            if row < cells:
                lines.append(f"Xr{half}_{row} {bitline} VDD {wordline} q_r{half}_{row} VDD VDD VSS bitcell")
            else:
                lines.append(f"Xd{half}_{row} {bitline} VDD VSS q_d{half}_{row} VDD VDD VSS bitcell")
        lines.append(f"XPre{half} {bitline} rpre_n VDDP VDDP sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1")
        lines.append(load)
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def reference_netlist(source, cells, match_ff):
    lines = []
    count = 0
    for line in source.splitlines():
        if line.startswith("X") and line.split()[-1] == "bitcell":
            fields = line.split()
            kind = "r" if count < cells else "d"
            fields[0] = f"X{kind}_{count}"
            fields[3] = "rwl1" if kind == "r" else "VSS"
            fields[4] = f"q_{kind}_{count}"
            count += 1
            line = " ".join(fields)
        if line.startswith(".subckt"):
            line = re.sub(r"match_load=\S+", f"match_load={match_ff:.3f}f", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def inverter_lines(suffix, output, node_in, stage_sizes):
    p_width, p_fingers, n_width, n_fingers = stage_sizes
    return (f"XP{suffix} {output} {node_in} VDDP VDDP sg13_lv_pmos w={p_width}u l=0.13u ng={p_fingers} m=1\n"
            f"XN{suffix} {output} {node_in} VSS VSS sg13_lv_nmos w={n_width}u l=0.13u ng={n_fingers} m=1\n")


def build(name, cells, inverter, driver, match_ff):
    point = POINTS / name
    if point.exists():
        shutil.rmtree(point)
    shutil.copytree(ROOT, point, ignore=shutil.ignore_patterns(".git", "build"))
    subprocess.run(["make", "netlists", "sequencer"], cwd=point, check=True, stdout=subprocess.DEVNULL)

    netlists = point / "build" / "xschem"
    (netlists / "rbl_inverter.spice").write_text(
        ".subckt rbl_inverter in out VDDP VSS\n" + inverter_lines("", "out", "in", inverter) + ".ends\n")
    text = ".subckt sae_driver in out VDDP VSS\n"
    node_in = "in"
    for index, sizes in enumerate(driver, 1):
        output = "out" if index == len(driver) else f"s{index}"
        text += inverter_lines(str(index), output, node_in, sizes)
        node_in = output
    (netlists / "sae_driver.spice").write_text(text + ".ends\n")
    (point / "spice" / "replica_core.spice").write_text(core_netlist(cells))
    source = (ROOT / "spice" / "replica_conventional.spice").read_text()
    (point / "spice" / "replica_conventional.spice").write_text(reference_netlist(source, cells, match_ff))

    stages = " ".join("{%g %d %g %d}" % sizes for sizes in [inverter, *driver])
    env = dict(os.environ, REPLICA_CELLS=str(cells), REPLICA_STAGES=stages)
    subprocess.run(["make", "layout"], cwd=point, check=True, env=env, stdout=subprocess.DEVNULL)
    # the netlists written here are newer than their schematics, so make keeps them
    for path in netlists.glob("*.spice"):
        os.utime(path)
    (point / "point.json").write_text(json.dumps(
        {"cells": cells, "inverter": inverter, "driver": driver, "match_ff": match_ff}, indent=1))


def figures(log):
    values = {}
    for line in pathlib.Path(log).read_text().splitlines():
        found = re.match(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if found:
            values[found.group(1)] = float(found.group(2))
    return values


def simulate(point, bench, corner, tag, *extra):
    out = point / "runs" / tag
    subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out), *extra],
                   cwd=point, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    return out


def nominal_sense(point, corner, tag):
    out = simulate(point, "sense", corner, tag, "--samples", "0")
    log = out / "spec" / "sense" / corner / "run.log"
    if not log.exists():
        sys.exit(f"tradeoff: {log} missing")
    return figures(log)


def match(name):
    point = POINTS / name
    setting = json.loads((point / "point.json").read_text())
    source = (ROOT / "spice" / "replica_conventional.spice").read_text()
    load = setting["match_ff"]
    tried = []
    for step in range(6):
        (point / "spice" / "replica_conventional.spice").write_text(
            reference_netlist(source, setting["cells"], load))
        ratio = nominal_sense(point, "ss", f"match{step}").get("sae_delay_ratio")
        if ratio is None:
            sys.exit(f"tradeoff: {name}: no sae_delay_ratio at match_load {load:.3f} fF")
        print(f"{name}: match_load {load:.3f} fF, ratio {ratio:.5f}", flush=True)
        tried.append((load, ratio))
        if abs(ratio - 1) < 0.002:
            break
        if len(tried) == 1:
            load *= 1 + 2.5 * (ratio - 1)
        else:
            (load0, ratio0), (load1, ratio1) = tried[-2:]
            load = load1 + (1 - ratio1) * (load1 - load0) / (ratio1 - ratio0)
        load = max(load, 0.1)
    setting["match_ff"] = round(tried[-1][0], 3)
    (point / "point.json").write_text(json.dumps(setting, indent=1))
    (point / "spice" / "replica_conventional.spice").write_text(
        reference_netlist(source, setting["cells"], setting["match_ff"]))


def run(name):
    point = POINTS / name
    simulate(point, "sense", "ss", "mc200")
    nominal_sense(point, "ff", "ff")
    simulate(point, "read", "ss", "read_ss", "--samples", "0", "--at", "temp=-40")
    simulate(point, "power", "tt", "power_tt", "--samples", "0")


def sample_values(folder, name):
    values = []
    for log in sorted(folder.glob("ss_sample_*/run.log")):
        value = figures(log).get(name)
        if value is None:
            sys.exit(f"tradeoff: {log}: no {name}")
        values.append(value)
    return values


def row(name):
    point = POINTS / name
    setting = json.loads((point / "point.json").read_text())
    runs = point / "runs"
    samples = runs / "mc200" / "spec" / "sense"
    cascade = sample_values(samples, "sae_cascade_ns")
    reference = sample_values(samples, "sae_conventional_ns")
    dv = sample_values(samples, "dv_mv")
    nominal = figures(samples / "ss" / "run.log")
    fast = figures(runs / "ff" / "spec" / "sense" / "ff" / "run.log")
    read = list((runs / "read_ss" / "spec" / "read").glob("*/post.log"))
    power = list((runs / "power_tt" / "spec" / "power").glob("*/run.log"))
    if len(cascade) < 200 or not power or not (runs / "read_ss" / "spec" / "read").is_dir():
        sys.exit(f"tradeoff: {name}: runs incomplete")
    # a read run that stopped leaves no post.log, and the table says so
    access = round(figures(read[0])["access_ns"], 3) if read else "stopped"
    sigma_cascade = statistics.pstdev(cascade)
    sigma_reference = statistics.pstdev(reference)
    return {
        "point": name,
        "cells": setting["cells"],
        "inverter": "/".join(f"{value:g}" for value in setting["inverter"][::2]),
        "driver": " ".join("/".join(f"{value:g}" for value in sizes[::2]) for sizes in setting["driver"]),
        "match_ff": setting["match_ff"],
        "wl_to_sae_ss_ns": round(nominal["sae_cascade_ns"], 3),
        "dv_ss_mv": round(nominal["dv_mv"]),
        "dv_ff_mv": round(fast["dv_mv"]),
        "dv_mean_minus_3sigma_mv": round(statistics.mean(dv) - 3 * statistics.pstdev(dv)),
        "sigma_cascade_ps": round(1e3 * sigma_cascade, 2),
        "sigma_conventional_ps": round(1e3 * sigma_reference, 2),
        "sigma_ratio": round(sigma_cascade / sigma_reference, 3),
        "mean_ratio": round(statistics.mean(cascade) / statistics.mean(reference), 4),
        "access_ss_cold_ns": access,
        "read_current_tt_ma": round(figures(power[0]).get("idd_read_ma", float("nan")), 4),
    }


def main():
    global POINTS
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = parser.add_subparsers(dest="command", required=True)
    make = sub.add_parser("build")
    make.add_argument("name")
    make.add_argument("--cells", type=int, required=True)
    make.add_argument("--inverter", type=stage, required=True)
    make.add_argument("--driver", type=stage, nargs="+", required=True)
    make.add_argument("--match", type=float, default=10.0)
    simulate_point = sub.add_parser("run")
    simulate_point.add_argument("name")
    table = sub.add_parser("table")
    table.add_argument("names", nargs="+")
    parser.add_argument("--points", type=pathlib.Path, help="folder of the design points (build/tradeoff)")
    arguments = parser.parse_args()
    if arguments.points:
        POINTS = arguments.points

    if arguments.command == "build":
        if len(arguments.driver) % 2 == 0:
            sys.exit("tradeoff: the driver needs an odd number of stages")
        build(arguments.name, arguments.cells, arguments.inverter, arguments.driver, arguments.match)
        match(arguments.name)
    elif arguments.command == "run":
        run(arguments.name)
    else:
        rows = [row(name) for name in arguments.names]
        with open(POINTS / "table.csv", "w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
            writer.writeheader()
            writer.writerows(rows)
        for entry in rows:
            print(", ".join(f"{key} {value}" for key, value in entry.items()))


if __name__ == "__main__":
    main()
