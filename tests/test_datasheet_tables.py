import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_tables  # noqa: E402

CASES = Path("tests/cases/datasheet")


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def table(tmp_path, run, config="config.toml"):
    # run folders hold spec/, which the repository ignores, so each is built here
    folder = tmp_path / run
    case = ROOT / CASES / f"table_{run}.md"
    if case.is_file():
        (folder / "spec").mkdir(parents=True)
        (folder / "spec" / "table.md").write_text(case.read_text())
    out = tmp_path / "results.rst"
    code = datasheet_tables.main(["--run", str(folder), "--config", str(CASES / config),
                                  "--label", "run of a test", "--out", str(out)])
    return code, out.read_text() if out.exists() else ""


def entries(text):
    rows, current = [], None
    for line in text.splitlines():
        if line.startswith("   * - "):
            current = [line[7:]]
            rows.append(current)
        elif line.startswith("     -"):
            current.append(line[7:])
    return rows[1:]


def test_each_row_gets_the_source_of_its_bench(tmp_path):
    code, text = table(tmp_path, "run")
    assert code == 0
    rows = {row[0]: row for row in entries(text)}
    assert rows["clock edge to valid data"][2] == "2.8509"
    assert rows["clock edge to valid data"][4] == "ss temp=-40"
    assert rows["clock edge to valid data"][6] == datasheet_tables.SOURCES["read"]
    assert rows["model access time against the transistors"][6] == datasheet_tables.SOURCES["model_agreement"]
    assert rows["sequencer testbench failures"][6] == datasheet_tables.SOURCES["sequencer"]
    assert "run of a test" in text.splitlines()[0]


def test_order_follows_the_run(tmp_path):
    code, text = table(tmp_path, "run")
    assert code == 0
    assert [row[0] for row in entries(text)] == [
        "clock edge to valid data", "model access time against the transistors", "sequencer testbench failures"]


@pytest.mark.parametrize("run, config", [("run_garbled", "config.toml"), ("run_extra", "config.toml"),
                                         ("missing", "config.toml"), ("run", "missing.toml"),
                                         ("run", "config_unknown_bench.toml")])
def test_bad_input_fails(tmp_path, run, config):
    code, text = table(tmp_path, run, config)
    assert code == 1
    assert text == ""
