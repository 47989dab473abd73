#!/usr/bin/env python3
"""Reads, read words and access time of the read bench, from a run folder of signoff sim.

python3 scripts/write_read.py RUN [--reads bench/read_access.csv]
"""

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from meas import waves  # noqa: E402
from meas.waves import WORD_BITS, MeasError, bit, dout  # noqa: E402

PERIOD_NS = 10.0
SAMPLE_NS = 9.0


def wave_file(run):
    found = sorted(pathlib.Path(run).glob("spec/read/*/read.dat"))
    if len(found) != 1:
        raise MeasError(f"{run}: expected one spec/read/*/read.dat, found {len(found)}")
    return found[0]


def word_at(wave, time):
    vdd = wave.vdd()
    word = 0
    undecided = 0
    for index in range(WORD_BITS):
        level = wave.value(dout(index), time) / vdd
        if level > 0.8:
            word |= 1 << index
        elif level >= 0.2:
            undecided |= 1 << index
    return word, undecided


def access_ns(wave, edge, data, previous):
    threshold = wave.threshold()
    last = None
    for index in range(WORD_BITS):
        if bit(data, index) == bit(previous, index):
            continue
        times = wave.crossings(dout(index), threshold, "both", after=edge, until=edge + PERIOD_NS * 1e-9)
        if times.size:
            last = times[-1] if last is None else max(last, times[-1])
    return None if last is None else (last - edge) * 1e9


def report(run, reads_path):
    path = wave_file(run)
    wave = waves.read(path)
    rows = waves.read_table(reads_path, ("edge_ns", "data", "previous"))
    clock_rises = wave.crossings("clk", wave.threshold(), "rising")

    print(f"write and read of the macro, {path.parent.name}")
    wrong = 0
    worst = None
    for number, row in rows:
        nominal = waves.parse_time_ns(reads_path, number, row["edge_ns"])
        data = waves.parse_word(reads_path, number, row["data"])
        previous = waves.parse_word(reads_path, number, row["previous"])
        near = clock_rises[abs(clock_rises - nominal) < 2e-9]
        if near.size != 1:
            raise MeasError(f"{path}: no single rising clk edge near {nominal * 1e9:g} ns")
        edge = float(near[0])

        word, undecided = word_at(wave, edge + SAMPLE_NS * 1e-9)
        delay = access_ns(wave, edge, data, previous)
        right = word == data and not undecided
        wrong += not right
        if right and delay is not None:
            worst = delay if worst is None else max(worst, delay)
        timing = "no dout crossing" if delay is None else f"access {delay:.3f} ns"
        verdict = "right" if right else f"WRONG (undecided bits 0x{undecided:04X})" if undecided else "WRONG"
        print(f"  read at {edge * 1e9:.1f} ns: expected 0x{data:04X}, read 0x{word:04X}, {verdict}, {timing}")

    if worst is not None:
        print(f"access time: {worst:.3f} ns, clock edge to the last dout crossing, worst of the reads")
    if wrong:
        print(f"data read back: {wrong} of {len(rows)} reads wrong")
        return 1
    print(f"data read back: right, {len(rows)} of {len(rows)} reads")
    return 0


def main():
    parser = argparse.ArgumentParser(prog="write_read")
    parser.add_argument("run", help="folder given to signoff sim as --out")
    parser.add_argument("--reads", default="bench/read_access.csv")
    arguments = parser.parse_args()
    try:
        return report(arguments.run, arguments.reads)
    except MeasError as error:
        print(f"write_read: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
