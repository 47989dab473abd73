"""The full-macro benches start in OFF only if every sequencer flip-flop that
no reset holds has its inner nodes set (bench/sequencer_off.spice). ngspice
ignores an initial condition on a missing node with a warning alone, so a
renamed flip-flop or inner node would silently bring back the fragile start;
these tests read the synthesised netlist and the kit's cell to catch it."""

import os
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
OFF_STATE = ROOT / "bench" / "sequencer_off.spice"
SEQUENCER = ROOT / "build" / "spice" / "sequencer.spice"


def joined(text):
    """Lines with their + continuations folded in."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def set_nodes(text):
    """Inner nodes set by .ic, by flip-flop instance: {'xff_a': {'net5', ...}}."""
    nodes = {}
    for line in joined(text):
        if not line.lower().startswith(".ic"):
            continue
        for instance, node in re.findall(r"v\(xdut\.xseq\.(xff_\w+)\.(\w+)\)", line, re.IGNORECASE):
            nodes.setdefault(instance.lower(), set()).add(node.lower())
    return nodes


def flip_flops(text):
    """Flip-flops of the sequencer netlist: {'xff_a': (cell, pins)}."""
    found = {}
    for line in joined(text):
        fields = line.split()
        if fields and fields[0].lower().startswith("xff_"):
            found[fields[0].lower()] = (fields[-1], fields[1:-1])
    return found


def cell_nets(cell):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set, so the kit's flip-flop cannot be read")
    library = Path(pdk_root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    text = library.read_text()
    match = re.search(rf"^\.subckt {cell} (.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        pytest.fail(f"{cell} not found in {library}")
    lines = joined(match.group(1))
    pins = lines[0].split()
    nets = {field.lower() for line in lines[1:] for field in line.split()[1:4]}
    return pins, nets


@pytest.fixture(scope="module")
def netlist():
    if not SEQUENCER.exists():
        pytest.fail(f"{SEQUENCER} is missing: run make sequencer")
    return flip_flops(SEQUENCER.read_text())


def test_every_free_flip_flop_is_set(netlist):
    assert netlist, "no flip-flop named xff_ in the sequencer netlist"
    nodes = set_nodes(OFF_STATE.read_text())
    for instance, (cell, connections) in netlist.items():
        pins, _ = cell_nets(cell)
        reset = connections[pins.index("RESET_B")].upper() if "RESET_B" in pins else "VDD"
        if reset == "VDD":
            assert instance in nodes, f"{instance} has no reset and no inner node set in {OFF_STATE.name}"


def test_set_nodes_exist(netlist):
    nodes = set_nodes(OFF_STATE.read_text())
    assert nodes, f"no inner node of a flip-flop is set in {OFF_STATE.name}"
    for instance, names in nodes.items():
        assert instance in netlist, f"{OFF_STATE.name} sets {instance}, which the sequencer netlist lacks"
        _, nets = cell_nets(netlist[instance][0])
        missing = names - nets
        assert not missing, f"{OFF_STATE.name} sets {sorted(missing)} of {instance}, which its cell lacks"


def test_parsers_on_a_known_case():
    text = ".ic v(xdut.xseq.xff_a.net6)={vdd}\n+ v(xdut.xseq.xff_a.net5)=0\n.ic v(xdut.header_on)=0\n"
    assert set_nodes(text) == {"xff_a": {"net6", "net5"}}
    assert flip_flops("Xff_a a gclk d VDD VDD VSS sg13g2_dfrbpq_1\nX3 y a VDD VSS sg13g2_inv_1\n") == {
        "xff_a": ("sg13g2_dfrbpq_1", ["a", "gclk", "d", "VDD", "VDD", "VSS"])}
