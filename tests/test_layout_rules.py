import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "layout_rules"
SCRIPT = ROOT / "scripts" / "layout_rules.py"
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)

# rectangles in um, one a line: LAYER X1 Y1 X2 Y2, written to a GDS of one cell
TO_GDS = """
import sys
import klayout.db as db
numbers = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1": (8, 0), "Metal2": (10, 0),
           "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("case")
for line in open(sys.argv[1]):
    words = line.split("#")[0].split()
    if words:
        layer = layout.layer(*numbers[words[0]])
        top.shapes(layer).insert(db.DBox(*map(float, words[1:5])))
layout.write(sys.argv[2])
"""


def make_gds(case, folder):
    gds = folder / (case.stem + ".gds")
    subprocess.run([PYTHON, "-c", TO_GDS, str(case), str(gds)], check=True)
    return gds


def check(gds, *extra):
    return subprocess.run([PYTHON, str(SCRIPT), str(gds), *extra], capture_output=True, text=True)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        values[name.strip()] = int(value)
    return values


def expected(case):
    wanted = {}
    for line in case.read_text().splitlines():
        if line.startswith("# expect "):
            name, _, value = line[len("# expect "):].partition(" = ")
            wanted[name] = int(value)
    return wanted


@pytest.mark.parametrize("case", sorted(CASES.glob("*.txt")), ids=lambda path: path.stem)
def test_case(case, tmp_path):
    result = check(make_gds(case, tmp_path))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    wanted = expected(case)
    assert wanted
    for name, value in wanted.items():
        assert values[name] == value, f"{name}: {values[name]} instead of {value}"


def test_every_case_file_is_used():
    closes = [case.stem for case in CASES.glob("*.txt") if any(v > 0 for v in expected(case).values())]
    clears = [case.stem for case in CASES.glob("*.txt") if all(v == 0 for v in expected(case).values())]
    assert any(name.startswith("lu_b") for name in closes) and any(name.startswith("lu_b") for name in clears)
    assert any(name.startswith("metal") for name in closes) and any(name.startswith("metal") for name in clears)


def test_missing_file(tmp_path):
    result = check(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_unreadable_file(tmp_path):
    gds = tmp_path / "garbage.gds"
    gds.write_bytes(b"not a stream file\n" * 10)
    result = check(gds)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_layer_table_without_metal(tmp_path):
    gds = make_gds(CASES / "lu_b_near.txt", tmp_path)
    table = tmp_path / "layers.lyp"
    table.write_text("<layer-properties><properties><source>1/0</source><name>Activ.drawing</name></properties>"
                     "</layer-properties>")
    result = check(gds, "--layers", str(table))
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_layout_on_unknown_layers(tmp_path):
    gds = tmp_path / "other.gds"
    subprocess.run([PYTHON, "-c", "import klayout.db as db\n"
                    "layout = db.Layout(); top = layout.create_cell('x')\n"
                    "top.shapes(layout.layer(200, 7)).insert(db.DBox(0, 0, 1, 1)); layout.write(" + repr(str(gds)) + ")"],
                   check=True)
    result = check(gds)
    assert result.returncode != 0


def test_netlist_of_another_cell(tmp_path):
    gds = make_gds(CASES / "lu_b_near.txt", tmp_path)
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other a b\n.ends\n")
    assert check(gds, "--netlist", str(netlist)).returncode != 0
    netlist.write_text("* extracted\n.subckt case a b\n.ends\n")
    result = check(gds, "--netlist", str(netlist))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["lu_b"] == 0
