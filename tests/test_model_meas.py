from pathlib import Path

import numpy as np
import pytest

from meas import model, waves
from meas.waves import MeasError

CASES = Path(__file__).resolve().parent / "cases" / "model"
VDD = 1.2
STEP = 10e-12


# printed figures

def test_figures_reads_ngspice_measures():
    text = (CASES / "read_path.log").read_text()
    found = model.figures(text, ("t_sense", "rbl1_slope"), "read_path.log")
    assert found["t_sense"] == pytest.approx(1.87528e-10)
    assert found["rbl1_slope"] == pytest.approx(5.67486e9)


def test_figures_accepts_an_equal_repeat_and_rejects_a_different_one():
    assert model.figures("a = 1\na = 1.0\n", ("a",), "x") == {"a": 1.0}
    with pytest.raises(MeasError, match="different"):
        model.figures("a = 1\na = 2\n", ("a",), "x")


def test_figures_missing_or_garbled_fails():
    with pytest.raises(MeasError, match="no value for b"):
        model.figures("a = 1\n", ("a", "b"), "x")
    with pytest.raises(MeasError, match="no value for a"):
        model.figures("a = failed\n", ("a",), "x")
    with pytest.raises(MeasError):
        model.figures("a = nan\n", ("a",), "x")


# mismatch header

def test_mismatch_header_selects_the_corner_twin_and_seed():
    text = (CASES / "header_ss.spice").read_text()
    out = model.mismatch_header(text, 23)
    assert "cornerMOSlv.lib mos_ss_mismatch\n" in out
    assert "cornerMOShv.lib mos_ss\n" in out
    assert ".option seed=23 " in out
    assert "seed=1 " not in out


def test_mismatch_header_without_section_or_seed_fails():
    text = (CASES / "header_ss.spice").read_text()
    with pytest.raises(MeasError, match="cornerMOSlv"):
        model.mismatch_header(text.replace("cornerMOSlv.lib mos_ss", "cornerMOSlv.lib mos_nokit"), 3)
    with pytest.raises(MeasError, match="seed"):
        model.mismatch_header(text.replace("seed=1 ", ""), 3)


# statistics and offset search

def test_mean_sigma_known_answer():
    mean, sigma = model.mean_sigma([1.0, 3.0, 5.0], "x")
    assert mean == pytest.approx(3.0)
    assert sigma == pytest.approx(2.0)


def test_mean_sigma_needs_two_finite_samples():
    with pytest.raises(MeasError):
        model.mean_sigma([1.0], "x")
    with pytest.raises(MeasError):
        model.mean_sigma([1.0, float("nan")], "x")


def test_bisection_converges_on_known_offsets():
    # q reads 1 once the input differential passes the offset
    truth = np.array([0.0123, -0.0071])
    low = np.full(2, -0.04)
    high = np.full(2, 0.04)
    for _ in range(12):
        middle = (low + high) / 2
        volts = np.where(middle > truth, VDD, 0.0)
        low, high = model.bisect(low, high, model.decisions(volts, VDD))
    assert (low + high) / 2 == pytest.approx(truth, abs=2e-5)
    model.check_inside(low, high, 0.04)


def test_offset_beyond_range_fails():
    low = np.array([-0.01, 0.04 - 1e-4])
    high = np.array([0.0, 0.04])
    with pytest.raises(MeasError, match=r"\[1\]"):
        model.check_inside(low, high, 0.04)
    with pytest.raises(MeasError, match=r"\[0\]"):
        model.check_inside(np.array([-0.04, 0.0]), np.array([-0.0399, 0.01]), 0.04)


def test_decisions_follow_q_and_garbled_fails():
    assert model.decisions([VDD, 0.02, VDD / 2 + 0.01], VDD).tolist() == [True, False, True]
    assert model.decisions([0.02, VDD], VDD).tolist() == [False, True]
    with pytest.raises(MeasError):
        model.decisions([VDD, float("nan")], VDD)


# access time and its error

def wave_file(tmp_path, dout_rise_ns):
    t = np.arange(round(20e-9 / STEP) + 1) * STEP
    clk = VDD * np.clip((t - 5e-9) / 0.1e-9, 0, 1)
    lines = ["time v(clk) v(vdd) " + " ".join(f"v(dout{index})" for index in range(16))]
    douts = []
    for index in range(16):
        rise = dout_rise_ns.get(index)
        douts.append(np.zeros_like(t) if rise is None else VDD * np.clip((t - rise * 1e-9) / 0.1e-9 + 0.5, 0, 1))
    for row in range(t.size):
        values = [t[row], clk[row], VDD] + [dout[row] for dout in douts]
        lines.append(" ".join(f"{value:.9e}" for value in values))
    path = tmp_path / "read.dat"
    path.write_text("\n".join(lines) + "\n")
    return waves.read(path)


def test_rise_access_takes_the_latest_bit(tmp_path):
    rises = {index: 7.0 for index in range(16)}
    rises[3] = 8.5
    rises[12] = 6.1
    wave = wave_file(tmp_path, rises)
    assert model.rise_access(wave, 5.05e-9, 0xFFFF) == pytest.approx(3.45, abs=0.02)
    rises[3], rises[12] = 6.1, 8.5
    wave = wave_file(tmp_path, rises)
    assert model.rise_access(wave, 5.05e-9, 0xFFFF) == pytest.approx(3.45, abs=0.02)


def test_rise_access_bit_that_never_rises_fails(tmp_path):
    rises = {index: 7.0 for index in range(15)}
    wave = wave_file(tmp_path, rises)
    with pytest.raises(MeasError, match="dout15 never rises"):
        model.rise_access(wave, 5.05e-9, 0xFFFF)
    assert model.rise_access(wave, 5.05e-9, 0x7FFF) == pytest.approx(1.95, abs=0.02)


def test_access_error_sign_and_magnitude():
    assert model.access_error(2.2, 2.0) == pytest.approx((10.0, 10.0))
    assert model.access_error(1.8, 2.0) == pytest.approx((10.0, -10.0))
    assert model.access_error(2.0, 2.2)[1] == pytest.approx(-9.0909, abs=1e-3)
    with pytest.raises(MeasError):
        model.access_error(2.0, 0.0)


# parameter file

def test_parameter_file_has_every_name_once(tmp_path):
    values = {name: float(index + 1) for index, name in enumerate(model.PARAMETERS)}
    path = tmp_path / "params.txt"
    model.write_parameters(path, values)
    rows = [line.split() for line in path.read_text().splitlines() if not line.startswith("#")]
    assert [row[0] for row in rows] == list(model.PARAMETERS)
    assert float(dict(rows)["c_bl_f"]) == values["c_bl_f"]


def test_parameter_file_missing_or_unknown_name_fails(tmp_path):
    values = {name: 1.0 for name in model.PARAMETERS}
    del values["t_out_s"]
    with pytest.raises(MeasError, match="t_out_s"):
        model.write_parameters(tmp_path / "a.txt", values)
    values["t_out_s"] = 1.0
    values["t_extra_s"] = 1.0
    with pytest.raises(MeasError, match="t_extra_s"):
        model.write_parameters(tmp_path / "b.txt", values)
