import re
from pathlib import Path

import numpy as np
import pytest

from meas import model, waves
from meas.waves import MeasError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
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


def test_chi_square_lower_quantile_known_answers():
    # 5 % points of chi-square with 31 and 127 degrees of freedom from the table
    assert model.chi_square_lower(31) == pytest.approx(19.281, abs=0.02)
    assert model.chi_square_lower(127) == pytest.approx(101.997, abs=0.05)


def test_sigma_upper_bound_shrinks_with_samples():
    assert model.sigma_upper(9.07, 32) == pytest.approx(11.50, abs=0.02)
    assert model.sigma_upper(1.0, 128) < model.sigma_upper(1.0, 32)
    with pytest.raises(MeasError):
        model.sigma_upper(1.0, 1)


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
        ones, undecided = model.decisions(volts, np.full(2, VDD), VDD)
        assert not undecided.any()
        low, high = model.bisect(low, high, ones)
    assert (low + high) / 2 == pytest.approx(truth, abs=2e-5)
    below, above = model.on_bound(low, high, 0.04)
    assert not below.any() and not above.any()


def test_offset_beyond_range_ends_on_its_own_bound():
    below, above = model.on_bound(np.array([-0.01, 0.04 - 1e-4, -0.04]), np.array([0.0, 0.04, -0.0399]), 0.04)
    assert below.tolist() == [False, False, True]
    assert above.tolist() == [False, True, False]


def test_widen_reaches_the_supply_on_the_side_left():
    low, high = model.widen(np.array([-0.01, 0.099, -0.1]), np.array([0.0, 0.1, -0.099]), 0.1, VDD)
    assert low.tolist() == [-0.01, 0.099, -VDD]
    assert high.tolist() == [0.0, VDD, -0.099]


def test_clipped_offsets_count_a_stuck_amplifier_at_the_supply():
    low = np.array([0.010, -0.020, VDD - 1e-3, 0.004])
    high = np.array([0.012, -0.018, VDD, 0.006])
    offsets, stuck = model.clipped_offsets(low, high, VDD)
    assert stuck == [2]
    assert offsets.tolist() == pytest.approx([0.011, -0.019, VDD, 0.005])
    offsets, stuck = model.clipped_offsets(-high[::-1], -low[::-1], VDD)
    assert stuck == [1]
    assert offsets[1] == -VDD


def test_clipped_offsets_with_the_mean_beyond_half_the_supply_fail():
    low = np.array([VDD - 1e-3, VDD - 1e-3, 0.0])
    high = np.array([VDD, VDD, 2e-3])
    with pytest.raises(MeasError, match=r"\[0, 1\]"):
        model.clipped_offsets(low, high, VDD)


class FakeSense(model.Run):
    """Amplifiers with known offsets in place of ngspice, one list of offsets a seed."""

    def __init__(self, truth):
        super().__init__(".", "header.spice", "cells.spice", VDD, "/nokit")
        self.truth = truth
        self.runs = []

    def mismatch(self, seed):
        return seed

    def held_column(self):
        return Path("column_held.spice")

    def sense_decisions(self, header, dv, name):
        self.runs.append(name)
        truth = np.asarray(self.truth[header] if isinstance(self.truth, dict) else self.truth)
        ones, _ = model.decisions(np.where(np.asarray(dv) > truth, VDD, 0.0), np.full(len(dv), VDD), VDD)
        return ones


def test_sense_offsets_search_again_beyond_the_range(capsys):
    run = FakeSense([0.0123, -0.0071, 0.45, -0.3])
    offsets, beyond = run.sense_offsets("header.spice", 4)
    step = 2 * model.SENSE_RANGE_V / 2 ** model.SENSE_STEPS
    assert offsets[:2] == pytest.approx([0.0123, -0.0071], abs=step)
    wide = (VDD - model.SENSE_RANGE_V) / 2 ** model.SENSE_WIDE_STEPS
    assert offsets[2:] == pytest.approx([0.45, -0.3], abs=wide)
    assert beyond == 2
    assert len(run.runs) == model.SENSE_STEPS + model.SENSE_WIDE_STEPS
    assert "sense amplifiers [2, 3] have an offset beyond" in capsys.readouterr().out


def test_sense_offsets_in_range_run_one_search():
    run = FakeSense([0.02, -0.05])
    offsets, beyond = run.sense_offsets("header.spice", 2)
    assert offsets == pytest.approx([0.02, -0.05], abs=1e-3)
    assert beyond == 0
    assert len(run.runs) == model.SENSE_STEPS


def test_sense_offsets_count_one_that_never_flips_at_the_supply(capsys):
    run = FakeSense([0.01, -0.02, 5.0])
    offsets, _ = run.sense_offsets("header.spice", 3)
    assert offsets[2] == VDD
    assert "[2] never flip within the supply" in capsys.readouterr().out
    _, sigma = model.mean_sigma(offsets, "x")
    assert sigma > 0.5


def test_offset_samples_take_each_group_from_its_own_seed(capsys, monkeypatch):
    monkeypatch.setattr(model, "SENSE_SAMPLES", 5)
    monkeypatch.setattr(model, "SENSE_GROUP", 2)
    seed = model.SENSE_SEED
    run = FakeSense({seed: [0.01, -0.02], seed + 1: [0.03, 0.3], seed + 2: [-0.04]})
    offsets = run.offset_samples()
    assert offsets[[0, 1, 2, 4]] == pytest.approx([0.01, -0.02, 0.03, -0.04], abs=5e-3)
    assert offsets[3] == pytest.approx(0.3, abs=(VDD - model.SENSE_RANGE_V) / 2 ** model.SENSE_WIDE_STEPS)
    assert sorted({name.split("_")[2] for name in run.runs}) == ["g0", "g1", "g2"]
    out = capsys.readouterr().out
    assert "sa_offsets_beyond_range = 1" in out
    assert "sa_undecided_reads = 0" in out


def test_sense_deck_holds_the_higher_input_at_vdd():
    deck = model.model_decks.sense_offsets([0.03, -0.02], 3.0)
    assert "Vbl0 bl_src0 0 {vdd-(0.000000e+00)}" in deck
    assert "Vblb0 blb_src0 0 {vdd-(3.000000e-02)}" in deck
    assert "Vbl1 bl_src1 0 {vdd-(2.000000e-02)}" in deck
    assert "Vblb1 blb_src1 0 {vdd-(0.000000e+00)}" in deck
    assert deck.count("sense_amp\n") == 2
    assert ".meas tran q_volts1 find v(q1) at=3n" in deck
    assert ".meas tran done_volts1 find v(done1) at=3n" in deck


def pwl_times(deck, source):
    line = next(line for line in deck.splitlines() if line.startswith(f"{source} "))
    points = re.search(r"PWL\((.*)\)", line).group(1).split()
    return [float(point.rstrip("n")) for point in points[0::2]]


def test_sense_deck_floats_each_input_on_its_own_column():
    deck = model.model_decks.sense_offsets([0.03, -0.02], 3.0)
    for index in range(2):
        for line in ("bl", "blb"):
            assert f"Xset_p_{line}{index} {line}{index} set {line}_src{index} vdd sg13_lv_pmos" in deck
            assert f"Xset_n_{line}{index} {line}{index} set_n {line}_src{index} 0 sg13_lv_nmos" in deck
        assert re.search(rf"^Xcolumn{index} bl{index} blb{index} (0 ){{16}}vddp 0 0 vdd vddp 0 column_held$", deck,
                         re.MULTILINE)
    assert not re.search(r"^X\S* bl\S* \S* 0 (rppd|cparasitic)", deck, re.MULTILINE)
    # the switches are open, their gates high, before sae starts to rise
    assert pwl_times(deck, "Vset")[-1] < pwl_times(deck, "Vsae")[1]


def test_sense_deck_keeps_the_amplifiers_ahead_of_the_columns():
    # the mismatch draws follow the order of the devices in the deck
    deck = model.model_decks.sense_offsets([0.0] * 3, 3.0)
    last_amplifier = deck.index("Xsa2 ")
    assert last_amplifier < deck.index("Xset_p_bl0 ") < deck.index("Xcolumn0 ")


def test_sense_deck_drives_both_gates_of_each_switch_from_one_source():
    deck = model.model_decks.sense_offsets([0.5], 3.0)
    assert "Xdrv_set set set_src vdrv 0 sg13g2_buf_4" in deck
    assert "Xdrv_set_n set_n set_src vdrv 0 sg13g2_inv_4" in deck


BITCELL = """.subckt bitcell bl blb wl q qb VDD VSS
*.PININFO bl:B blb:B wl:I q:B qb:B VDD:B VSS:B
XPG1 bl wl q VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XPU1 q qb VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XPD1 q qb VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPU2 qb q VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XPD2 qb q VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPG2 blb wl qb VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
.ends
"""


def test_held_column_ties_every_cell_and_keeps_the_rest():
    text = (ROOT / "spice" / "column.spice").read_text()
    held = model.model_decks.held_column(text, BITCELL)
    assert held.startswith(".subckt column_held bl blb wl0 ")
    cells = [line.split() for line in held.splitlines() if line.endswith(" bitcell_held")]
    assert len(cells) == 16
    for word, cell in enumerate(cells):
        assert cell[1:4] == ["bl", "blb", f"wl{word}"]
        assert cell[4:6] == (["VDD", "VSS"] if word % 2 else ["VSS", "VDD"])
    column = held[:held.index(".subckt bitcell_held")].splitlines()
    others = [line for line in text.splitlines() if not line.endswith(" bitcell") and not line.startswith(".subckt")]
    assert [line for line in column if not line.endswith(" bitcell_held")][1:-1] == others


def test_held_cell_keeps_the_access_transistors_alone():
    held = model.model_decks.held_column((ROOT / "spice" / "column.spice").read_text(), BITCELL)
    cell = held[held.index(".subckt bitcell_held"):].splitlines()
    assert cell == [".subckt bitcell_held bl blb wl q qb VDD VSS",
                    "XPG1 bl wl q VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1",
                    "XPG2 blb wl qb VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1", ".ends"]


def test_held_column_without_the_subcircuit_or_with_odd_cells_fails():
    with pytest.raises(ValueError, match="no .subckt column"):
        model.model_decks.held_column(".subckt nokit a b\n.ends\n", BITCELL)
    with pytest.raises(ValueError, match="no bitcell"):
        model.model_decks.held_column(".subckt column bl blb\nXpre bl blb p VDDP precharge\n.ends\n", BITCELL)
    with pytest.raises(ValueError, match="5 pins"):
        model.model_decks.held_column(".subckt column bl blb\nXc0 bl blb wl0 q0 VDD bitcell\n.ends\n", BITCELL)


def test_held_cell_without_the_bitcell_or_with_a_third_device_on_a_bitline_fails():
    column = (ROOT / "spice" / "column.spice").read_text()
    with pytest.raises(ValueError, match="no .subckt bitcell"):
        model.model_decks.held_column(column, ".subckt nokit a b\n.ends\n")
    extra = BITCELL.replace(".ends", "XPG3 bl wl q VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1\n.ends")
    with pytest.raises(ValueError, match="3 bitcell devices"):
        model.model_decks.held_column(column, extra)
    with pytest.raises(ValueError, match="bitcell ports"):
        model.model_decks.held_column(column, BITCELL.replace("bl blb wl q", "blb bl wl q"))


def test_decisions_follow_q_and_garbled_fails():
    ones, undecided = model.decisions([VDD, 0.02, VDD / 2 + 0.01], [VDD, VDD, VDD], VDD)
    assert ones.tolist() == [True, False, True]
    assert undecided.tolist() == [False, False, True]
    ones, _ = model.decisions([0.02, VDD], [VDD, VDD], VDD)
    assert ones.tolist() == [False, True]
    with pytest.raises(MeasError):
        model.decisions([VDD, float("nan")], [VDD, VDD], VDD)
    with pytest.raises(MeasError):
        model.decisions([VDD, 0.0], [VDD, float("nan")], VDD)
    with pytest.raises(MeasError, match="2 sense amplifier outputs but 1"):
        model.decisions([VDD, 0.0], [VDD], VDD)


def offset_log_decisions(text):
    q = tuple(f"q_volts{index}" for index in range(32))
    done = tuple(f"done_volts{index}" for index in range(32))
    values = model.figures(text, q + done, "sense_offset_0.log")
    return model.decisions([values[name] for name in q], [values[name] for name in done], VDD)


def test_offset_log_at_zero_differential():
    # the first step of the tt run, every differential 0, so a 1 is a negative offset
    text = (CASES / "sense_offset_0.log").read_text()
    ones, undecided = offset_log_decisions(text)
    assert ones.sum() == 11
    assert ones[0] and not ones[1]
    assert not undecided.any()


def test_offset_log_without_a_done_flag_fails():
    text = (CASES / "sense_offset_0.log").read_text()
    garbled = "\n".join(line for line in text.splitlines() if not line.startswith("done_volts7 "))
    with pytest.raises(MeasError, match="done_volts7"):
        offset_log_decisions(garbled)


def test_decisions_flag_an_amplifier_whose_done_is_low():
    ones, undecided = model.decisions([0.0, 0.0], [0.05, VDD], VDD)
    assert ones.tolist() == [False, False]
    assert undecided.tolist() == [True, False]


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
