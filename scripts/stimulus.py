#!/usr/bin/env python3
"""Writes the input waveforms and expected reads of the benches.

python3 scripts/stimulus.py writes bench/<bench>_stimulus.spice and the CSV
files that the measurement scripts read, for pattern, read, wake, power and
control, and the starting states of the array that the full-macro benches
include (bench/array_state.spice and bench/wake_array_state.spice).
"""

import argparse
import pathlib

PERIOD_NS = 10.0
FIRST_EDGE_NS = 5.0
INPUT_DELAY_NS = 0.5
EDGE_NS = 0.1
SAMPLE_NS = 9.0
# inside WAKE, which ends at the falling edge
WAKE_SAMPLE_NS = 4.0
WORDS = 16
BITS = 16
SIGNALS = ["pd", "ce", "we"] + [f"addr{i}" for i in range(4)] + [f"din{i}" for i in range(BITS)]
CONTROL_SIGNALS = ["pd", "ce", "we"]


def edge_ns(n):
    return FIRST_EDGE_NS + n * PERIOD_NS


class Sequence:
    """One entry per rising clock edge: the inputs that edge samples."""

    def __init__(self):
        self.edges = []
        self.reads = []
        self.access = []
        self.cases = []
        self.marks = {}
        self.dout = 0
        self.state = {word: 0 for word in range(WORDS)}
        self.state_file = "array_state.spice"

    def add(self, pd=0, ce=0, we=0, addr=0, data=0):
        self.edges.append(dict(pd=pd, ce=ce, we=we, addr=addr, data=data))
        return len(self.edges) - 1

    def power_up(self):
        # Two edges with pd high take the sequencer to OFF from whatever state
        # its flip-flops start in, and the third edge wakes the macro.
        self.add(pd=1)
        self.add(pd=1)
        self.add()

    def write(self, addr, data, **kwargs):
        return self.add(ce=1, we=1, addr=addr, data=data, **kwargs)

    def read(self, addr, data, record=True, timed=False):
        n = self.add(ce=1, we=0, addr=addr)
        if record:
            self.reads.append((edge_ns(n) + SAMPLE_NS, addr, data))
        if timed:
            self.access.append((edge_ns(n), data, self.dout))
        self.dout = data
        return n

    def idle(self, count=1, pd=0):
        for _ in range(count):
            n = self.add(pd=pd)
        return n

    def levels(self, signal):
        values = []
        for edge in self.edges:
            if signal.startswith("addr"):
                values.append((edge["addr"] >> int(signal[4:])) & 1)
            elif signal.startswith("din"):
                values.append((edge["data"] >> int(signal[3:])) & 1)
            else:
                values.append(edge[signal])
        return values


def pwl(levels):
    # the value for edge n is set up INPUT_DELAY_NS after edge n - 1
    points = [(0.0, levels[0])]
    for n in range(1, len(levels)):
        if levels[n] != levels[n - 1]:
            start = edge_ns(n - 1) + INPUT_DELAY_NS
            points.append((start, levels[n - 1]))
            points.append((start + EDGE_NS, levels[n]))
    text = " ".join(f"{t:.3f}n {'{vdd}' if v else '0'}" for t, v in points)
    return f"PWL({text})"


def bit_of(word, index):
    return (word >> index) & 1


def checkerboard(word):
    return 0x5555 if word % 2 == 0 else 0xAAAA


def pattern():
    seq = Sequence()
    seq.power_up()
    for inverse in (0, 0xFFFF):
        for word in range(WORDS):
            seq.write(word, checkerboard(word) ^ inverse)
        if inverse:
            # a write followed by an idle cycle, whose address is word 0
            seq.idle()
        for word in range(WORDS):
            seq.read(word, checkerboard(word) ^ inverse)
    seq.idle()
    return seq


def read():
    # every bit of the far word both ways, with a near word between
    seq = Sequence()
    seq.power_up()
    seq.write(15, 0xFFFF)
    seq.write(0, 0x0000)
    seq.read(15, 0xFFFF, record=False, timed=True)
    seq.read(0, 0x0000, record=False, timed=True)
    seq.write(15, 0x0000)
    seq.write(0, 0xFFFF)
    seq.read(0, 0xFFFF, record=False, timed=True)
    seq.read(15, 0x0000, record=False, timed=True)
    seq.idle()
    return seq


def wake_case(seq, name, pd_edges, first_word, pd_edge_write=None):
    """Power-down held for pd_edges sampling edges, then the first read."""
    start = edge_ns(len(seq.edges) - 1) + INPUT_DELAY_NS + 2 * EDGE_NS
    for index in range(pd_edges):
        if index == 0 and pd_edge_write is not None:
            # an access issued at the very edge that samples pd high
            seq.write(pd_edge_write[0], pd_edge_write[1], pd=1)
        else:
            seq.add(pd=1)
    n = seq.idle()
    # dout is 0 from the edge that enters WAKE until the first read
    seq.reads.append((edge_ns(n) + WAKE_SAMPLE_NS, first_word, 0))
    seq.dout = 0
    n = seq.read(first_word, seq.memory[first_word])
    seq.cases.append((name, start, edge_ns(n) + PERIOD_NS, edge_ns(n), seq.memory[first_word]))


def wake():
    seq = Sequence()
    seq.memory = {word: (0x1234 * (word + 3) ^ (word << 12)) & 0xFFFF for word in range(WORDS)}
    # the array starts with every word stored, because the pattern bench covers writes
    seq.state = dict(seq.memory)
    seq.state_file = "wake_array_state.spice"
    seq.power_up()

    # a read just before power-down is held on dout through DRAIN
    n = seq.read(5, seq.memory[5], record=False)
    seq.reads.append((edge_ns(n + 1) + SAMPLE_NS, 5, seq.memory[5]))
    wake_case(seq, "long", 5, 2)
    seq.idle()

    # a write just before a one-edge pd pulse is read back first after it
    seq.memory[9] ^= 0xFFFF
    seq.write(9, seq.memory[9])
    wake_case(seq, "pulse", 1, 9)
    seq.idle()
    wake_case(seq, "pd_edge_access", 3, 3, pd_edge_write=(3, seq.memory[3] ^ 0xFFFF))
    seq.idle()

    for word in range(WORDS):
        seq.read(word, seq.memory[word])
    seq.idle()
    return seq


def power():
    seq = Sequence()
    seq.power_up()
    seq.write(0, 0x5555)
    seq.write(1, 0xAAAA)
    seq.read(0, 0x5555, record=False)
    seq.read(1, 0xAAAA, record=False)
    first = len(seq.edges)
    for cycle in range(4):
        seq.read(cycle % 2, 0x5555 if cycle % 2 == 0 else 0xAAAA, record=False)
    seq.marks["t_read_from"] = edge_ns(first)
    seq.marks["t_read_to"] = edge_ns(first + 4)
    seq.idle(pd=1, count=1)
    off = seq.idle(pd=1, count=10)
    seq.marks["t_pd_from"] = edge_ns(off - 2)
    seq.marks["t_pd_to"] = edge_ns(off)
    return seq


def control():
    # word 0 through every transition that ends an access, from WAKE
    seq = Sequence()
    seq.idle()
    seq.read(0, 0x5555, record=False)
    seq.read(0, 0x5555, record=False)
    seq.write(0, 0x5555)
    seq.idle()
    seq.write(0, 0x5555)
    seq.idle(pd=1)
    for n in range(len(seq.edges) + 1):
        seq.marks[f"t_edge{n}"] = edge_ns(n)
    return seq


BENCHES = {"pattern": pattern, "read": read, "wake": wake, "power": power, "control": control}
# the full-macro benches, whose array starts from a stored state
STATE_BENCHES = ("pattern", "read", "wake", "power")


def write_bench(name, seq, folder, signals=SIGNALS):
    stop = edge_ns(len(seq.edges) - 1) + PERIOD_NS
    lines = [f"* generated by scripts/stimulus.py for the {name} bench, do not edit",
             f".param t_stop={stop:.3f}n", ".csparam t_stop={t_stop}"]
    if name in STATE_BENCHES:
        lines.append(f".include bench/{seq.state_file}")
    for mark, value in seq.marks.items():
        lines.append(f".param {mark}={value:.3f}n")
    half = PERIOD_NS / 2
    lines.append(f"Vclk clk_src 0 PULSE(0 {{vdd}} {FIRST_EDGE_NS - EDGE_NS / 2:.3f}n {EDGE_NS}n {EDGE_NS}n "
                 f"{half - EDGE_NS:.3f}n {PERIOD_NS}n)")
    for signal in signals:
        lines.append(f"V{signal} {signal}_src 0 {pwl(seq.levels(signal))}")
    (folder / f"{name}_stimulus.spice").write_text("\n".join(lines) + "\n")

    if seq.reads:
        rows = ["sample_ns,word,data"] + [f"{t:.3f},{w},0x{d:04X}" for t, w, d in seq.reads]
        (folder / f"{name}_reads.csv").write_text("\n".join(rows) + "\n")
    if seq.access:
        rows = ["edge_ns,data,previous"] + [f"{t:.3f},0x{d:04X},0x{p:04X}" for t, d, p in seq.access]
        (folder / f"{name}_access.csv").write_text("\n".join(rows) + "\n")
    if seq.cases:
        rows = ["case,start_ns,end_ns,read_edge_ns,data"]
        rows += [f"{c},{s:.3f},{e:.3f},{r:.3f},0x{d:04X}" for c, s, e, r, d in seq.cases]
        (folder / f"{name}_cases.csv").write_text("\n".join(rows) + "\n")


def write_array_state(folder, name, state):
    # Both nodes of every cell start stored, so that no cell sits at
    # mid-rail in the operating point. q holds the data bit.
    lines = ["* generated by scripts/stimulus.py, the starting state of the array, do not edit"]
    for column in range(BITS):
        for word in range(WORDS):
            one = bit_of(state[word], column)
            cell = f"xdut.xarray.xcol{column}"
            lines.append(f".ic v({cell}.q{word})={'{vdd}' if one else '0'} v({cell}.qb{word})={'0' if one else '{vdd}'}")
    (folder / name).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="bench")
    args = parser.parse_args()
    folder = pathlib.Path(args.out)
    states = {}
    for name, build in BENCHES.items():
        seq = build()
        write_bench(name, seq, folder, CONTROL_SIGNALS if name == "control" else SIGNALS)
        if name in STATE_BENCHES:
            states[seq.state_file] = seq.state
    for file, state in states.items():
        write_array_state(folder, file, state)


if __name__ == "__main__":
    main()
