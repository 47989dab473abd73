import math
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RUNNER = ROOT / "model" / "run_model.sh"
CASES = ROOT / "tests" / "cases" / "model"

def run_model(tmp_path, params, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run(
        [str(RUNNER), str(params), *arguments],
        capture_output=True,
        text=True,
        env=environment,
        cwd=ROOT,
    )


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, _, number = line.partition(" = ")
        values[name] = float(number)
    return values


def read_parameters(path):
    values = {}
    for line in path.read_text().splitlines():
        line = line.split("#")[0].strip()
        if line:
            name, number = line.split()
            values[name] = float(number)
    return values


def test_nominal_read_follows_the_equations(tmp_path):
    p = read_parameters(CASES / "params_tt.txt")
    sae = (
        p["t_rwl_s"]
        + (p["vdd"] - p["inv1_trip_v"]) / p["rbl1_slope_v_per_s"]
        + p["t_inv1_s"]
        + (p["vdd"] - p["driver_trip_v"]) / p["rbl2_slope_v_per_s"]
        + p["t_driver_s"]
    )
    access = sae + p["t_sense_s"] + p["t_out_s"]
    dv = min(p["i_cell_a"] * (sae - p["t_wl_s"]) / p["c_bl_f"], p["vdd"])

    values = figures(run_model(tmp_path, CASES / "params_tt.txt"))
    assert values["model_access_ns"] == pytest.approx(access * 1e9, abs=1e-4)
    assert values["model_dv_mv"] == pytest.approx(dv * 1e3, rel=1e-4)
    assert "reads" not in values


def test_monte_carlo_without_failures(tmp_path):
    values = figures(run_model(tmp_path, CASES / "params_tt.txt", "--reads", "2000", "--seed", "3"))
    assert values["reads"] == 2000
    assert values["read_failures"] == 0
    assert values["read_fail_log10_upper"] == pytest.approx(math.log10(3 / 2000), abs=1e-4)
    # dv scales with the cell current, so its spread is the current's share of dv
    p = read_parameters(CASES / "params_tt.txt")
    (tmp_path / "nominal").mkdir()
    dv = figures(run_model(tmp_path / "nominal", CASES / "params_tt.txt"))["model_dv_mv"] * 1e-3
    spread = math.hypot(dv * p["i_cell_sigma_a"] / p["i_cell_a"], p["sa_offset_sigma_v"])
    assert values["read_margin_sigma"] == pytest.approx((dv - p["sa_offset_mean_v"]) / spread, rel=0.03)


def test_nominal_read_below_the_offset_fails(tmp_path):
    result = run_model(tmp_path, CASES / "run_model" / "offset_above_dv.txt", "--reads", "10")
    assert result.returncode != 0
    assert "read as" in result.stderr


def test_offset_at_dv_fails_half_the_reads(tmp_path):
    count = 4000
    values = figures(run_model(tmp_path, CASES / "run_model" / "offset_at_dv.txt", "--reads", str(count)))
    failures = values["read_failures"]
    assert abs(failures - count / 2) < 4 * math.sqrt(count / 4)
    rate = failures / count
    upper = rate + 1.6449 * math.sqrt(rate * (1 - rate) / count)
    assert values["read_fail_log10_upper"] == pytest.approx(math.log10(upper), abs=1e-4)
    # 0.1 mV of margin against a 10 mV offset sigma
    assert values["read_margin_sigma"] == pytest.approx(0.01, abs=0.002)


def test_seed_sets_the_draws(tmp_path):
    params = CASES / "run_model" / "offset_at_dv.txt"
    first = figures(run_model(tmp_path / "a", params, "--reads", "1000", "--seed", "5"))
    again = figures(run_model(tmp_path / "b", params, "--reads", "1000", "--seed", "5"))
    other = figures(run_model(tmp_path / "c", params, "--reads", "1000", "--seed", "6"))
    assert first == again
    assert first["read_failures"] != other["read_failures"]


@pytest.mark.parametrize(
    "case",
    ["missing_name", "repeated_name", "unknown_name", "garbled_number", "extra_field"],
)
def test_bad_parameter_file_fails(tmp_path, case):
    result = run_model(tmp_path, CASES / "run_model" / f"{case}.txt", "--reads", "10")
    assert result.returncode != 0
    assert "model_access_ns" not in result.stdout


def test_missing_file_and_bad_arguments_fail(tmp_path):
    assert run_model(tmp_path, CASES / "run_model" / "nothing.txt").returncode != 0
    assert run_model(tmp_path, CASES / "params_tt.txt", "--reads", "ten").returncode != 0
    assert run_model(tmp_path, CASES / "params_tt.txt", "--samples", "10").returncode != 0
