import subprocess
import sys
from pathlib import Path

from test_meas import clock, digital, timebase, word_nets, write_table, write_wave

ROOT = Path(__file__).resolve().parents[1]


def run_folder(tmp_path, last_word):
    folder = tmp_path / "run" / "spec" / "read" / "tt_temp_27.0"
    folder.mkdir(parents=True)
    t = timebase(40)
    # word 0xFFFF read at 5 ns, then last_word at 15 ns, 1.5 ns after each edge
    changes = {}
    for index in range(16):
        changes[index] = [(6.5, 1)]
        if not (last_word >> index) & 1:
            changes[index].append((16.5, 0))
    nets = {"clk": clock(t), "vdd": digital(t, 1)}
    nets.update(word_nets(t, 0x0000, changes))
    write_wave(folder / "read.dat", t, nets)
    reads = write_table(tmp_path / "reads.csv", "edge_ns,data,previous", [(5.0, "0xFFFF", "0x0000"), (15.0, "0x0000", "0xFFFF")])
    return tmp_path / "run", reads


def write_read(run, reads):
    return subprocess.run([sys.executable, "scripts/write_read.py", str(run), "--reads", str(reads)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_every_read_right(tmp_path):
    result = write_read(*run_folder(tmp_path, 0x0000))
    assert result.returncode == 0, result.stderr
    assert "access time: 1.500 ns" in result.stdout
    assert "data read back: right, 2 of 2 reads" in result.stdout


def test_wrong_word_fails(tmp_path):
    result = write_read(*run_folder(tmp_path, 0x0100))
    assert result.returncode == 1
    assert "expected 0x0000, read 0x0100, WRONG" in result.stdout
    assert "data read back: 1 of 2 reads wrong" in result.stdout


def test_missing_waveform_fails(tmp_path):
    reads = write_table(tmp_path / "reads.csv", "edge_ns,data,previous", [(5.0, "0xFFFF", "0x0000")])
    result = write_read(tmp_path / "empty", reads)
    assert result.returncode == 1
    assert "no" in result.stderr or "expected one" in result.stderr
