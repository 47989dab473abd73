#!/usr/bin/env python3
import argparse
import json
import os
import re
import sys
from pathlib import Path

SUPPLIES = ("VDD", "VSS")
CONSTANTS = {"0": "VSS", "1": "VDD"}
TOOL = "scripts/sequencer_spice.py"


class NetlistError(Exception):
    pass


def default_cell_library():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        return None
    return Path(pdk_root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def read_subckt_pins(path):
    """Pin order of every .subckt in a SPICE file, continuation lines included."""
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)

    pins = {}
    for line in lines:
        fields = line.split()
        if not fields or fields[0].lower() != ".subckt":
            continue
        if len(fields) < 2:
            raise NetlistError(f"{path}: .subckt line without a name: {line!r}")
        name = fields[1]
        ports = []
        for field in fields[2:]:
            if field.lower() == "params:" or "=" in field:
                break
            ports.append(field)
        if name in pins:
            raise NetlistError(f"{path}: subcircuit {name} is defined twice")
        pins[name] = ports
    if not pins:
        raise NetlistError(f"{path}: no .subckt found")
    return pins


def find_top(design, top_name):
    modules = design.get("modules")
    if not isinstance(modules, dict):
        raise NetlistError("no modules in the JSON netlist")
    if top_name not in modules:
        raise NetlistError(f"module {top_name} not found in the JSON netlist")
    return modules, modules[top_name]


def legal_name(name):
    cleaned = re.sub(r"[^A-Za-z0-9_]", "_", name)
    if not cleaned or not cleaned[0].isalpha():
        cleaned = "n" + cleaned
    return cleaned


class NetNamer:
    """Legal and unique SPICE node names; SPICE ignores case, so uniqueness does too."""

    def __init__(self, reserved):
        self.taken = {name.lower() for name in reserved}
        self.by_bit = {}

    def claim(self, bit, name):
        candidate = legal_name(name)
        suffix = 1
        while candidate.lower() in self.taken:
            candidate = f"{legal_name(name)}_{suffix}"
            suffix += 1
        self.taken.add(candidate.lower())
        self.by_bit[bit] = candidate
        return candidate


def build_netlist(design, top_name, subckt_pins, source_label):
    modules, top = find_top(design, top_name)
    ports = top.get("ports", {})
    cells = top.get("cells", {})
    netnames = top.get("netnames", {})

    # top ports
    port_names = []
    port_bits = {}
    for name, port in ports.items():
        bits = port.get("bits", [])
        if len(bits) != 1:
            raise NetlistError(f"port {name} is {len(bits)} bits wide, only single-bit ports are supported")
        if name.upper() in SUPPLIES:
            raise NetlistError(f"port {name} clashes with a supply name")
        if legal_name(name) != name:
            raise NetlistError(f"port name {name} is not a legal SPICE node name")
        bit = bits[0]
        if isinstance(bit, str):
            raise NetlistError(f"port {name} is tied to the constant {bit!r}, which a subcircuit port cannot carry")
        if bit in port_bits:
            raise NetlistError(f"ports {port_bits[bit][0]} and {name} share one net")
        port_bits[bit] = (name, port.get("direction"))
        port_names.append(name)
    if not port_names:
        raise NetlistError(f"module {top_name} has no ports")

    namer = NetNamer(list(SUPPLIES) + ["0"])
    for bit, (name, _) in port_bits.items():
        namer.claim(bit, name)

    # internal net names, public names first
    def rank(item):
        name, net = item
        return (net.get("hide_name", 1), name.count("."), len(name), name)

    for name, net in sorted(netnames.items(), key=rank):
        bits = net.get("bits", [])
        for index, bit in enumerate(bits):
            if isinstance(bit, str) or bit in namer.by_bit:
                continue
            if net.get("hide_name", 1):
                label = f"net{bit}"
            elif len(bits) == 1:
                label = name
            else:
                label = f"{name}_{index}"
            namer.claim(bit, label)

    def node(bit, where):
        if isinstance(bit, str):
            if bit in CONSTANTS:
                return CONSTANTS[bit]
            raise NetlistError(f"{where} is tied to the constant {bit!r}, which has no supply to map to")
        if bit not in namer.by_bit:
            namer.claim(bit, f"net{bit}")
        return namer.by_bit[bit]

    # drivers and loads
    drivers = {}
    for bit, (name, direction) in port_bits.items():
        if direction == "input":
            drivers[bit] = f"port {name}"
        elif direction != "output":
            raise NetlistError(f"port {name} has direction {direction!r}, expected input or output")

    instances = []
    loads = []
    for index, (cell_name, cell) in enumerate(cells.items()):
        cell_type = cell.get("type", "")
        where = f"cell {cell_name} ({cell_type})"
        if cell_type not in subckt_pins:
            raise NetlistError(f"{where}: no such subcircuit in the cell library")
        directions = dict(cell.get("port_directions", {}))
        if not directions and cell_type in modules:
            for pin, port in modules[cell_type].get("ports", {}).items():
                directions[pin] = port.get("direction")
        connections = cell.get("connections", {})

        unknown = sorted(set(connections) - set(subckt_pins[cell_type]))
        if unknown:
            raise NetlistError(f"{where}: pins {', '.join(unknown)} are not on the subcircuit")

        nodes = []
        for pin in subckt_pins[cell_type]:
            if pin in SUPPLIES:
                if pin in connections:
                    raise NetlistError(f"{where}: supply pin {pin} is connected in the netlist")
                nodes.append(pin)
                continue
            bits = connections.get(pin, [])
            if len(bits) != 1:
                raise NetlistError(f"{where}: pin {pin} is unconnected" if not bits
                                   else f"{where}: pin {pin} has {len(bits)} bits")
            bit = bits[0]
            direction = directions.get(pin)
            if direction == "output":
                if isinstance(bit, str):
                    raise NetlistError(f"{where}: output pin {pin} drives the constant {bit!r}")
                if bit in drivers:
                    raise NetlistError(f"{where}: pin {pin} drives a net already driven by {drivers[bit]}")
                drivers[bit] = f"{where} pin {pin}"
            elif direction == "input":
                loads.append((bit, f"{where} pin {pin}"))
            else:
                raise NetlistError(f"{where}: pin {pin} has no known direction")
            nodes.append(node(bit, f"{where} pin {pin}"))

        # a flip-flop is named after its output net, so that a bench can set
        # its inner nodes by a name that stays when synthesis reorders cells
        pins = subckt_pins[cell_type]
        if "_df" in cell_type and "Q" in pins:
            label = f"Xff_{nodes[pins.index('Q')]}"
        else:
            label = f"X{index}"
        instances.append(f"{label} {' '.join(nodes)} {cell_type}")

    for bit, where in loads:
        if not isinstance(bit, str) and bit not in drivers:
            raise NetlistError(f"{where} is on net {namer.by_bit[bit]}, which nothing drives")
    for bit, (name, direction) in port_bits.items():
        if direction == "output" and bit not in drivers:
            raise NetlistError(f"output port {name} is not driven by any cell")
        if direction == "output" and drivers[bit].startswith("port "):
            raise NetlistError(f"output port {name} is wired straight to {drivers[bit]}")
    if not instances:
        raise NetlistError(f"module {top_name} has no cells")

    lines = [
        f"* generated by {TOOL} from {source_label}, do not edit",
        f".subckt {top_name} {' '.join(port_names + list(SUPPLIES))}",
        *instances,
        ".ends",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Write the sequencer netlist as a SPICE subcircuit of kit cells.")
    parser.add_argument("--json", default="build/synth/sequencer.json", help="Yosys JSON netlist")
    parser.add_argument("--output", default="build/spice/sequencer.spice", help="SPICE file to write")
    parser.add_argument("--cells", default=None, help="kit standard-cell SPICE (default from PDK_ROOT)")
    parser.add_argument("--top", default="sequencer", help="top module")
    args = parser.parse_args()

    output = Path(args.output)
    try:
        cells = args.cells or default_cell_library()
        if cells is None:
            raise NetlistError("PDK_ROOT is not set and --cells was not given")
        if not Path(cells).is_file():
            raise NetlistError(f"cell library {cells} not found")
        if not Path(args.json).is_file():
            raise NetlistError(f"JSON netlist {args.json} not found")
        try:
            with open(args.json) as handle:
                design = json.load(handle)
        except json.JSONDecodeError as error:
            raise NetlistError(f"{args.json}: {error}") from error
        text = build_netlist(design, args.top, read_subckt_pins(cells), args.json)
    except NetlistError as error:
        if output.exists():
            output.unlink()
        print(f"sequencer_spice: error: {error}", file=sys.stderr)
        return 1

    output.parent.mkdir(parents=True, exist_ok=True)
    temporary = output.with_suffix(output.suffix + ".tmp")
    temporary.write_text(text)
    temporary.replace(output)
    count = sum(1 for line in text.splitlines() if line.startswith("X"))
    print(f"sequencer_spice: wrote {output} with {count} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
