import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import margins
from meas.waves import MeasError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "margins"
VDD = 1.2


def run(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "meas.margins", *map(str, arguments)],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=120,
    )


def curve(path):
    columns = margins.read_columns(path, ("q", "qb"))
    return columns["qb"], columns["q"]


def steep_inverter(switch, gain=500, points=1201):
    """Input rising 0 to VDD, output a tanh step at switch."""
    sweep = np.linspace(0, VDD, points)
    return sweep, VDD / 2 * (1 - np.tanh(gain * (sweep - switch) / VDD))


def write_sweep(path, driven, switch, gain=500):
    sweep, output = steep_inverter(switch, gain)
    q, qb = (sweep, output) if driven == "q" else (output, sweep)
    lines = [" v-sweep v(q) v(qb)"] + [f" {s:.9e} {a:.9e} {b:.9e}" for s, a, b in zip(sweep, q, qb)]
    path.write_text("\n".join(lines) + "\n")
    return path


# static noise margin

def test_steep_symmetric_pair(tmp_path):
    first = write_sweep(tmp_path / "qb.dat", "qb", VDD / 2)
    second = write_sweep(tmp_path / "q.dat", "q", VDD / 2)
    snm = margins.static_noise_margin(first, second)
    assert snm == pytest.approx(VDD / 2, abs=0.01)


@pytest.mark.parametrize(
    "switches, lobes",
    [
        ((0.3, 0.9), (0.3, 0.9)),
        ((0.8, 0.5), (0.7, 0.4)),
    ],
)
def test_steep_pair_shifted(tmp_path, switches, lobes):
    first = write_sweep(tmp_path / "qb.dat", "qb", switches[0])
    second = write_sweep(tmp_path / "q.dat", "q", switches[1])
    assert margins.butterfly(curve(first), curve(second)) == pytest.approx(lobes, abs=0.01)
    assert margins.static_noise_margin(first, second) == pytest.approx(min(lobes), abs=0.01)


def test_ideal_steps_from_file():
    assert margins.static_noise_margin(CASES / "ideal" / "hold_qb.dat", CASES / "ideal" / "hold_q.dat") == pytest.approx(0.6)


@pytest.mark.parametrize(
    "case, lobes, snm",
    [
        ("ideal", (0.4, 0.5), 0.4),
        ("lower_lobe", (0.55, 0.5), 0.5),
    ],
)
def test_smaller_lobe_either_side(case, lobes, snm):
    qb_driven = CASES / case / "read_qb.dat"
    q_driven = CASES / case / "read_q.dat"
    assert margins.butterfly(curve(qb_driven), curve(q_driven)) == pytest.approx(lobes)
    assert margins.static_noise_margin(qb_driven, q_driven) == pytest.approx(snm)


def test_swapped_sweeps_fail():
    with pytest.raises(MeasError, match="does not rise"):
        margins.static_noise_margin(CASES / "ideal" / "read_q.dat", CASES / "ideal" / "read_qb.dat")


def test_one_stable_state_gives_no_margin(tmp_path):
    # shallow curves with shifted switch points cross once, leaving only the state with q low
    first = write_sweep(tmp_path / "qb.dat", "qb", 0.2, gain=3)
    second = write_sweep(tmp_path / "q.dat", "q", 1.0, gain=3)
    assert margins.static_noise_margin(first, second) <= 0.001


def test_rising_curve_fails():
    sweep = np.linspace(0, VDD, 11)
    with pytest.raises(MeasError, match="falling"):
        margins.butterfly((sweep, sweep), (VDD - sweep, sweep))


# write margin

def test_write_flip_point():
    assert margins.write_margin(CASES / "ideal" / "write.dat") == pytest.approx(0.4 - 0.1 * 0.8 / 1.8, abs=1e-6)


def test_write_rising_sweep_fails(tmp_path):
    lines = (CASES / "ideal" / "write.dat").read_text().splitlines()
    path = tmp_path / "write.dat"
    path.write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    with pytest.raises(MeasError, match="does not fall"):
        margins.write_margin(path)


def test_write_without_flip_fails():
    with pytest.raises(MeasError, match="never flips"):
        margins.write_margin(CASES / "garbled" / "write.dat")


def test_write_starting_at_zero_fails(tmp_path):
    lines = (CASES / "ideal" / "write.dat").read_text().splitlines()
    swapped = [lines[0]] + [" ".join([*line.split()[:2], line.split()[3], line.split()[2]]) for line in lines[1:]]
    path = tmp_path / "write.dat"
    path.write_text("\n".join(swapped) + "\n")
    with pytest.raises(MeasError, match="does not hold a 1"):
        margins.write_margin(path)


# inputs

@pytest.mark.parametrize(
    "name, message",
    [
        ("read_qb.dat", "non-finite"),
        ("hold_qb.dat", "fields"),
        ("hold_q.dat", "one column for qb"),
        ("absent.dat", "no such"),
    ],
)
def test_bad_sweep_file_fails(name, message):
    with pytest.raises(MeasError, match=message):
        margins.read_columns(CASES / "garbled" / name, ("q", "qb"))


def test_empty_file_fails(tmp_path):
    path = tmp_path / "read_qb.dat"
    path.write_text("")
    with pytest.raises(MeasError, match="empty"):
        margins.read_columns(path, ("q", "qb"))


# command line

def test_command_prints_figures():
    result = run("--folder", CASES / "ideal")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "read_snm_mv = 400",
        "hold_snm_mv = 600",
        "write_margin_mv = 355.556",
    ]


@pytest.mark.parametrize("damage", ["garbled", "missing"])
def test_command_fails_without_figures(tmp_path, damage):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "ideal", folder)
    if damage == "garbled":
        shutil.copy(CASES / "garbled" / "read_qb.dat", folder / "read_qb.dat")
    else:
        (folder / "write.dat").unlink()
    result = run("--folder", folder)
    assert result.returncode != 0
    assert result.stdout.strip() == ""
    assert "error" in result.stderr
