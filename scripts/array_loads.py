"""Bitline and wordline capacitance of the drawn bitcell against the schematic array.

Draws a 16-row column and a 16-cell row from the drawn bitcell
(layout/array_loads.tcl), extracts them with Magic (capacitance only, with the
settings of the replica core's sign-off extraction), and probes bl and wl of the extracted
cells and of the schematic (16 bitcells with the kit's junction areas and the
cparasitic of spice/column.spice and spice/array.spice) by the imaginary part of
their admittance at 1 GHz, at tt, 1.2 V and 27 C. Prints the capacitance a row
of bl, also of the whole bitline with its precharge, write driver and sense
amplifier (to set beside the replica bench's figure), a cell of wl, and the
cparasitic values that match the schematic to the extraction. Exits 1 when a
tool fails or a figure is missing.
"""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech"
MAGICRC = KIT / "magic" / "ihp-sg13g2.magicrc"
FREQUENCY = 1e9
ROWS = 16
VDD = 1.2

HEADER = f"""* {{title}}
.lib {KIT}/ngspice/models/cornerMOSlv.lib mos_tt
.lib {KIT}/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.option klu
"""

SPICEINIT = f"""set num_threads=1
set ng_nomodcheck
osdi {KIT}/ngspice/osdi/psp103.osdi
osdi {KIT}/ngspice/osdi/psp103_nqs.osdi
"""

EXTRACT = """crashbackups stop
drc off
load {cell}
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o {cell}.spice
quit -noprompt
"""


def run(command, cwd, log):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=cwd, stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SystemExit(f"error: {' '.join(map(str, command))} failed, see {log}")


def magic(script, cwd, log):
    run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)], cwd, log)


def extracted(folder, cell):
    """The extracted subcircuit with the layout's junction areas kept, and its ports."""
    # from Magic's own cells, which keep the ports that a GDS loses
    for name in (cell, "bitcell"):
        source = ROOT / "build" / "layout" / f"{name}.mag"
        if not source.is_file():
            raise SystemExit(f"error: {source}: no such file")
        (folder / source.name).write_text(source.read_text())
    script = folder / f"extract_{cell}.tcl"
    script.write_text(EXTRACT.format(cell=cell))
    magic(script, folder, folder / f"extract_{cell}.log")
    netlist = folder / f"{cell}.spice"
    if not netlist.is_file():
        raise SystemExit(f"error: Magic wrote no {netlist}")
    text = re.sub(r"^(X\S+ .* sg13_lv_[np]mos .*)$", r"\1 pre_layout=0", netlist.read_text(), flags=re.M)
    netlist.write_text(text)
    header = re.search(r"^\.subckt\s+\S+((?:.*\n\+)*.*)$", text, re.M)
    if not header or not re.search(r"sg13_lv_nmos", text):
        raise SystemExit(f"error: {netlist}: no subcircuit with devices")
    return netlist, header.group(1).replace("\n+", " ").split()


def probe(folder, name, body, node):
    """Capacitance in fF at node, from a 1 V AC source that also holds its DC level."""
    deck = folder / f"{name}.sp"
    deck.write_text(HEADER.format(title=name) + body + f"""
.control
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let cap = 1e15 * imag(-i(vprobe)) / (2 * pi * {FREQUENCY:g})
echo cap = $&cap
.endc
.end
""")
    log = folder / f"{name}.log"
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with open(log, "w") as stream:
        subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=env, stdout=stream, stderr=subprocess.STDOUT)
    match = re.search(r"^cap = ([-+0-9.eE]+)\s*$", log.read_text(), re.M)
    if not match:
        raise SystemExit(f"error: {deck}: no capacitance, see {log}")
    return float(match.group(1))


def connect(ports, nets):
    missing = [port for port in ports if port not in nets and not port.startswith(("q", "qb"))]
    if missing:
        raise SystemExit(f"error: extracted ports with no bias: {', '.join(missing)}")
    return " ".join(nets.get(port, "0") for port in ports)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "array_loads"))
    args = parser.parse_args()
    folder = pathlib.Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)

    magic(ROOT / "layout" / "array_loads.tcl", ROOT, folder / "draw.log")
    column, column_ports = extracted(folder, "array_column")
    row, row_ports = extracted(folder, "array_row")
    bitcell = ROOT / "build" / "xschem" / "bitcell.spice"
    precharge = ROOT / "build" / "xschem" / "precharge.spice"
    write_driver = ROOT / "build" / "xschem" / "write_driver.spice"
    for path in (bitcell, precharge, write_driver, ROOT / "spice" / "column.spice"):
        if not path.is_file():
            raise SystemExit(f"error: {path}: no such file (make netlists)")
    supplies = f"Vvdd vdd 0 {VDD}\n"

    # bitline of the drawn column: wordlines low, blb at VDD
    nets = {"bl": "bl", "blb": "vdd", "VDD": "vdd", "VSS": "0", **{f"wl{i}": "0" for i in range(ROWS)}}
    bl_drawn = probe(folder, "bl_drawn", f".include {column}\n{supplies}Vprobe bl 0 dc {VDD} ac 1\n"
                     f"X1 {connect(column_ports, nets)} array_column\n", "bl")

    # bitline of the schematic column, less its precharge and write driver (off) probed alone
    wordlines = " ".join("0" for _ in range(ROWS))
    includes = f".include {bitcell}\n.include {precharge}\n.include {write_driver}\n.include {ROOT / 'spice' / 'column.spice'}\n"
    states = "".join(f".nodeset v(x1.q{i})=0 v(x1.qb{i})={VDD}\n" for i in range(ROWS))
    bl_column = probe(folder, "bl_column", includes + supplies + f"Vprobe bl 0 dc {VDD} ac 1\n"
                      f"X1 bl vdd {wordlines} vdd 0 0 vdd vdd 0 column\n" + states, "bl")
    bl_periphery = probe(folder, "bl_periphery", includes + supplies + f"Vprobe bl 0 dc {VDD} ac 1\n"
                         "X1 bl vdd vdd vdd precharge\nX2 bl vdd 0 0 vdd 0 write_driver\n", "bl")
    sense_amp = ROOT / "build" / "xschem" / "sense_amp.spice"
    bl_sense = probe(folder, "bl_sense", f".include {sense_amp}\n{supplies}Vprobe bl 0 dc {VDD} ac 1\n"
                     "X1 bl vdd 0 vdd q done vdd 0 sense_amp\n", "bl")
    wire_bl = float(re.search(r"Xwire_bl bl VSS cparasitic c=([0-9.]+)f", (ROOT / "spice" / "column.spice").read_text()).group(1))

    # wordline of the drawn row: bitlines at VDD
    nets = {"wl": "wl", "VDD": "vdd", "VSS": "0", **{f"bl{i}": "vdd" for i in range(ROWS)}, **{f"blb{i}": "vdd" for i in range(ROWS)}}
    wl_drawn = probe(folder, "wl_drawn", f".include {row}\n{supplies}Vprobe wl 0 dc 0 ac 1\n"
                     f"X1 {connect(row_ports, nets)} array_row\n", "wl")

    # wordline of the schematic row: 16 cells and the cparasitic of spice/array.spice
    wire_wl = float(re.search(r"Xwire_wl0 wl0 VSS cparasitic c=([0-9.]+)f", (ROOT / "spice" / "array.spice").read_text()).group(1))
    cells = "".join(f"Xc{i} vdd vdd wl q{i} qb{i} vdd 0 bitcell\n.nodeset v(q{i})=0 v(qb{i})={VDD}\n" for i in range(ROWS))
    wl_cells = probe(folder, "wl_cells", f".include {bitcell}\n{supplies}Vprobe wl 0 dc 0 ac 1\n{cells}", "wl")
    wl_schematic = wl_cells + wire_wl

    bl_schematic = bl_column - bl_periphery
    figures = {
        "bl_row_drawn_ff": bl_drawn / ROWS,
        "bl_row_schematic_ff": bl_schematic / ROWS,
        "bl_row_schematic_cells_ff": (bl_schematic - wire_bl) / ROWS,
        "bl_row_whole_ff": (bl_column + bl_sense) / ROWS,
        "wl_cell_drawn_ff": wl_drawn / ROWS,
        "wl_cell_schematic_ff": wl_schematic / ROWS,
        "wl_cell_schematic_cells_ff": wl_cells / ROWS,
        "bl_cparasitic_ff": wire_bl + bl_drawn - bl_schematic,
        "wl_cparasitic_ff": wire_wl + wl_drawn - wl_schematic,
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise SystemExit(f"error: {name} is not a number")
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    sys.exit(main())
