import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import waves

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
STEP = 10e-12
SLEW = 100e-12
BITS = 16

# verbatim wrdata output of ngspice 45 with wr_singlescale and wr_vecnames
NGSPICE_SAMPLE = """\
 time            v(clk)          v(pd)           v(VDD)          i(V1)          
 0.00000000e+00  0.00000000e+00  0.00000000e+00  1.20000000e+00  0.00000000e+00 
 2.00000000e-12  0.00000000e+00  0.00000000e+00  1.20000000e+00  0.00000000e+00 
 4.00000000e-12  0.00000000e+00  0.00000000e+00  1.20000000e+00  0.00000000e+00 
"""


# waveform builders

def timebase(stop_ns):
    return np.arange(round(stop_ns * 1e-9 / STEP) + 1) * STEP


def digital(t, start, changes=(), vdd=VDD):
    """Levels are fractions of vdd, each change is centred on its time in ns."""
    times = [t[0]]
    values = [start * vdd]
    level = start
    for time_ns, new in sorted(changes):
        time = time_ns * 1e-9
        times += [time - SLEW / 2, time + SLEW / 2]
        values += [level * vdd, new * vdd]
        level = new
    times.append(max(t[-1], times[-1]) + 1e-9)
    values.append(level * vdd)
    return np.interp(t, times, values)


def clock(t, first_rise_ns=5.0, period_ns=10.0, vdd=VDD):
    changes = []
    rise = first_rise_ns
    while rise + period_ns / 2 < t[-1] * 1e9:
        changes += [(rise, 1), (rise + period_ns / 2, 0)]
        rise += period_ns
    return digital(t, 0, changes, vdd)


def sensed_bench(tmp_path, fires, slopes, column=3):
    """Bitline bl<column> of each read falls from vdd at its slope (V/ns) from the edge; sae rises at edge + fire."""
    def extra(t):
        bitline = np.full_like(t, VDD)
        sae_changes = []
        for (edge, _, _), fire, slope in zip(ACCESS_ROWS, fires, slopes):
            if fire is not None:
                sae_changes += [(edge + fire, 1), (edge + fire + 2, 0)]
            after = (t > edge * 1e-9) & (t <= (edge + 5) * 1e-9)
            bitline[after] = VDD - slope * (t[after] * 1e9 - edge)
        return {"xdut.sae": digital(t, 0, sae_changes), f"xdut.xarray.bl{column}": bitline,
                f"xdut.xarray.blb{column}": np.full_like(t, VDD)}
    return access_bench(tmp_path, ACCESS_ROWS, {}, extra=extra)


@pytest.mark.parametrize("slopes, low, high", [((0.5, 0.8), 250.0, 400.0), ((0.8, 0.5), 250.0, 400.0)],
                         ids=["first_smaller", "last_smaller"])
def test_access_differential_at_sae(tmp_path, slopes, low, high):
    wave, table = sensed_bench(tmp_path, (0.5, 0.5), slopes)
    values = figures(run("access", "--wave", wave, "--reads", table, "--column", 3))
    assert values["dv_at_sae_mv"] == pytest.approx(low, abs=5)
    assert values["dv_at_sae_max_mv"] == pytest.approx(high, abs=5)


def test_access_differential_needs_sae_and_column(tmp_path):
    wave, table = sensed_bench(tmp_path, (0.5, None), (0.5, 0.5))
    assert_fails(run("access", "--wave", wave, "--reads", table, "--column", 3))
    wave, table = sensed_bench(tmp_path, (0.5, 0.5), (0.5, 0.5))
    assert_fails(run("access", "--wave", wave, "--reads", table, "--column", 4))


def word_nets(t, initial, changes):
    """Changes map a bit to its list of (time_ns, level)."""
    return {f"dout{index}": digital(t, (initial >> index) & 1, changes.get(index, ())) for index in range(BITS)}


def write_wave(path, t, nets, style="v({})"):
    names = ["time"] + [style.format(name) for name in nets]
    data = np.column_stack([t] + list(nets.values()))
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<15} " for name in names) + "\n")
        np.savetxt(handle, data, fmt="% .8e", delimiter=" ")
    return path


def write_table(path, header, rows):
    path.write_text("\n".join([header] + [",".join(str(field) for field in row) for row in rows]) + "\n")
    return path


def run(module, *arguments):
    return subprocess.run(
        [sys.executable, "-m", f"meas.{module}", *map(str, arguments)],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=120,
    )


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def assert_fails(result):
    assert result.returncode != 0
    assert result.stdout.strip() == ""
    assert "error" in result.stderr


# waves

def test_crossings_interpolate_by_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 0.5, 1.0])
    assert waves.crossings(t, v, 0.25, "rising") == pytest.approx([0.25, 2.5])
    assert waves.crossings(t, v, 0.25, "falling") == pytest.approx([1.75])
    assert waves.crossings(t, v, 0.25, "both") == pytest.approx([0.25, 1.75, 2.5])
    assert waves.crossings(t, v, 0.75, "rising") == pytest.approx([0.75, 3.5])


def test_crossings_at_sample_on_level():
    t = np.arange(6.0)
    through = np.array([0.0, 0.25, 0.5, 0.75, 1.0, 1.0])
    assert waves.crossings(t, through, 0.5, "rising") == pytest.approx([2.0])
    touch = np.array([0.0, 0.25, 0.5, 0.25, 0.0, 0.0])
    assert waves.crossings(t, touch, 0.5, "both").size == 0
    with pytest.raises(ValueError):
        waves.crossings(t, through, 0.5, "up")


def test_value_at_interpolates_and_rejects_outside():
    t = np.array([0.0, 1e-9, 2e-9])
    v = np.array([0.0, 1.0, 0.0])
    assert waves.value_at(t, v, 0.25e-9) == pytest.approx(0.25)
    assert waves.value_at(t, v, 1.5e-9) == pytest.approx(0.5)
    with pytest.raises(waves.MeasError):
        waves.value_at(t, v, 2.1e-9)


def test_read_ngspice_sample(tmp_path):
    path = tmp_path / "sample.txt"
    path.write_text(NGSPICE_SAMPLE)
    wave = waves.read(path)
    assert wave.time == pytest.approx([0.0, 2e-12, 4e-12])
    assert wave.net("VDD") == pytest.approx([1.2] * 3)
    assert wave.threshold() == pytest.approx(0.6)
    assert wave.net("clk").size == 3


@pytest.mark.parametrize("style, clk", [("v({})", "clk"), ("{}", "clk"), ("V({})", "CLK"), ("{}", "Clk")])
def test_read_column_styles(tmp_path, style, clk):
    t = timebase(2)
    path = write_wave(tmp_path / "wave.txt", t, {clk: digital(t, 0, [(1, 1)]), "vdd": digital(t, 1)}, style)
    wave = waves.read(path)
    assert wave.crossings("clk", wave.threshold(), "rising") == pytest.approx([1e-9])


def test_read_rejects_duplicate_net_and_backward_time(tmp_path):
    duplicate = tmp_path / "duplicate.txt"
    duplicate.write_text("time v(clk) clk\n0 0 0\n1e-9 1 1\n")
    with pytest.raises(waves.MeasError, match="more than one"):
        waves.read(duplicate)
    backward = tmp_path / "backward.txt"
    backward.write_text("time clk\n0 0\n2e-9 1\n1e-9 1\n")
    with pytest.raises(waves.MeasError, match="backwards"):
        waves.read(backward)


# pattern

PATTERN_READS = [(15, 0, "0x5555"), (35, 1, "0xAAAA")]


def pattern_bench(tmp_path, overrides=None, vdd=VDD, reads=PATTERN_READS):
    t = timebase(40)
    # a supply spike must not move the thresholds, which follow the median
    nets = {"vdd": digital(t, 0, [(1, 1), (30, 1.5), (30.5, 1)], vdd)}
    for index in range(BITS):
        first = (0x5555 >> index) & 1
        nets[f"dout{index}"] = digital(t, first, [(20, 1 - first)], vdd)
    for name, level in (overrides or {}).items():
        nets[name] = digital(t, level, (), vdd)
    wave = write_wave(tmp_path / "pattern.txt", t, nets)
    table = write_table(tmp_path / "reads.csv", "sample_ns,word,data", reads)
    return wave, table


def test_pattern_clean(tmp_path):
    wave, table = pattern_bench(tmp_path)
    assert figures(run("pattern", "--wave", wave, "--reads", table)) == {"errors": 0, "reads": 32}


@pytest.mark.parametrize(
    "reads, errors",
    [
        ([(15, 0, "0x5555"), (35, 1, "0xAAAB")], 1),
        ([(15, 0, "0x5555"), (25, 1, "0x5555")], 16),
        ([(15, 0, "0xAAAA"), (35, 1, "0x5555"), (5, 2, "0x5554")], 33),
    ],
)
def test_pattern_counts_wrong_bits(tmp_path, reads, errors):
    wave, table = pattern_bench(tmp_path, reads=reads)
    assert figures(run("pattern", "--wave", wave, "--reads", table)) == {"errors": errors, "reads": 16 * len(reads)}


@pytest.mark.parametrize(
    "level, expected, errors",
    [(0.5, 1, 1), (0.5, 0, 1), (0.85, 1, 0), (0.75, 1, 1), (0.15, 0, 0), (0.25, 0, 1)],
)
def test_pattern_thresholds(tmp_path, level, expected, errors):
    data = (0x5555 | 0x0008) if expected else (0x5555 & ~0x0001)
    wave, table = pattern_bench(tmp_path, {"dout3" if expected else "dout0": level}, reads=[(15, 0, f"{data:#06x}")])
    assert figures(run("pattern", "--wave", wave, "--reads", table))["errors"] == errors


@pytest.mark.parametrize("vdd, errors", [(1.2, 0), (1.5, 1)])
def test_pattern_threshold_follows_vdd(tmp_path, vdd, errors):
    wave, table = pattern_bench(tmp_path, {"dout3": 1.1 / vdd}, vdd, [(15, 0, "0x555D")])
    assert figures(run("pattern", "--wave", wave, "--reads", table))["errors"] == errors


@pytest.mark.parametrize(
    "reads",
    [[], [(45, 0, "0x5555")], [(15, 0, "0x15555")], [(15, 16, "0x5555")], [(15, 0, "zz")]],
    ids=["empty", "outside", "wide", "word", "hex"],
)
def test_pattern_rejects_bad_reads(tmp_path, reads):
    wave, table = pattern_bench(tmp_path, reads=reads)
    assert_fails(run("pattern", "--wave", wave, "--reads", table))


# access

def access_bench(tmp_path, rows, delays, period_ns=10.0, stop_ns=40.0, extra=None):
    """Rows are (edge_ns, previous, data), delays map (row, bit) to ns or to a list of (ns, level)."""
    t = timebase(stop_ns)
    changes = {}
    for number, (edge, previous, data) in enumerate(rows):
        for index in range(BITS):
            if (previous ^ data) >> index & 1:
                delay = delays.get((number, index), 0.8)
                events = delay if isinstance(delay, list) else [(delay, (data >> index) & 1)]
                changes.setdefault(index, []).extend((edge + when, level) for when, level in events)
    nets = {"clk": clock(t, 5, period_ns), "vdd": digital(t, 1)}
    nets.update(word_nets(t, rows[0][1], changes))
    if extra:
        nets.update(extra(t))
    wave = write_wave(tmp_path / "access.txt", t, nets)
    table = write_table(
        tmp_path / "reads.csv",
        "edge_ns,data,previous",
        [(edge, f"{data:#06x}", f"{previous:#06x}") for edge, previous, data in rows],
    )
    return wave, table


ACCESS_ROWS = [(15, 0x0F0F, 0x00FF), (25, 0x00FF, 0xF00F)]


@pytest.mark.parametrize(
    "delays, expected",
    [
        (
            {(0, 4): 2.2, (0, 11): 2.0, (1, 12): 1.5, (1, 7): 1.2},
            {"access_ns": 2.2, "access_rise_ns": 2.2, "access_fall_ns": 2.0},
        ),
        (
            {(0, 7): 1.3, (0, 8): 1.1, (1, 15): 2.1, (1, 4): 2.4},
            {"access_ns": 2.4, "access_rise_ns": 2.1, "access_fall_ns": 2.4},
        ),
    ],
    ids=["first_row_worst", "last_row_worst"],
)
def test_access_worst_over_rows_and_bits(tmp_path, delays, expected):
    wave, table = access_bench(tmp_path, ACCESS_ROWS, delays)
    assert figures(run("access", "--wave", wave, "--reads", table)) == pytest.approx(expected, abs=1e-4)


def test_access_uses_nearest_clock_and_last_crossing(tmp_path):
    glitch = [(0.5, 1), (0.9, 0), (1.9, 1)]
    rows = [(16.5, 0x0F0F, 0x00FF), (23.5, 0x00FF, 0xF00F)]
    wave, table = access_bench(tmp_path, [(15, 0x0F0F, 0x00FF), (25, 0x00FF, 0xF00F)], {(0, 5): glitch})
    write_table(table, "edge_ns,data,previous", [(edge, f"{data:#06x}", f"{previous:#06x}") for edge, previous, data in rows])
    assert figures(run("access", "--wave", wave, "--reads", table)) == pytest.approx(
        {"access_ns": 1.9, "access_rise_ns": 1.9, "access_fall_ns": 0.8}, abs=1e-4
    )


@pytest.mark.parametrize(
    "rows, delays",
    [
        ([(15, 0x0000, 0x0001)], {(0, 0): 10.5}),
        ([(15, 0x0000, 0x0003)], {(0, 1): [(0.6, 1), (1.2, 0)]}),
        ([(15, 0x0001, 0x0001), (25, 0x0001, 0x0000)], {}),
        ([(15, 0x00FF, 0x0000), (25, 0x0000, 0x0000)], {}),
        ([(15, 0x00FF, 0x0000)], {}),
        ([(15, 0x0000, 0x00FF)], {}),
    ],
    ids=["after_next_edge", "wrong_final_level", "no_change", "no_change_last", "no_rise", "no_fall"],
)
def test_access_rejects_missing_events(tmp_path, rows, delays):
    wave, table = access_bench(tmp_path, rows, delays)
    assert_fails(run("access", "--wave", wave, "--reads", table))


@pytest.mark.parametrize("edge", [20, 12.9, 45])
def test_access_rejects_edge_away_from_clock(tmp_path, edge):
    wave, table = access_bench(tmp_path, ACCESS_ROWS, {})
    write_table(table, "edge_ns,data,previous", [(edge, "0x00ff", "0x0f0f")])
    assert_fails(run("access", "--wave", wave, "--reads", table))


def test_access_rejects_stuck_bit(tmp_path):
    wave, table = access_bench(tmp_path, ACCESS_ROWS, {})
    write_table(table, "edge_ns,data,previous", [(15, "0x10ff", "0x0f0f"), (25, "0xf00f", "0x00ff")])
    assert_fails(run("access", "--wave", wave, "--reads", table))


# read cycle

def cycle_bench(tmp_path, stops=(0.3, 0.4), gaps=(0.2, 0.1), resolves=(0.25, 0.35), lows=(0.2, 0.35),
                sags=(0.03, 0.05), wordlines=("wl15", "wl0"), precharge=True, done=True, both=False):
    """Each read of ACCESS_ROWS raises sae 0.5 ns after its edge and ends its wordline, precharge and done after it."""
    def extra(t):
        sae, pre_n, done_changes = [], [], []
        lines = {"xdut.wl0": [], "xdut.wl15": []}
        low = {"bl4": np.full_like(t, VDD), "blb4": np.full_like(t, VDD)}
        vddp = np.full_like(t, VDD)
        for (edge, _, data), stop, gap, resolve, level, sag, line in zip(
                ACCESS_ROWS, stops, gaps, resolves, lows, sags, wordlines):
            fire = edge + 0.5
            sae += [(fire, 1), (edge + 7, 0)]
            for name in (("wl15", "wl0") if both and edge == ACCESS_ROWS[0][0] else (line,) if line else ()):
                lines[f"xdut.{name}"] += [(edge + 0.2, 1), (fire + stop, 0)]
            pre_n += [(edge + 0.1, 1)] + ([(fire + stop + gap, 0)] if precharge else [])
            if done:
                done_changes += [(fire + resolve, 1), (edge + 7.2, 0)]
            # the bitline that the cell pulls down falls to level and recovers after the next edge
            name = "blb4" if (data >> 4) & 1 else "bl4"
            down = (t > (edge + 0.4) * 1e-9) & (t <= (edge + 9) * 1e-9)
            low[name][down] = np.maximum(level, VDD - 2.0 * (t[down] * 1e9 - edge - 0.4))
            dip = (t > fire * 1e-9) & (t < (fire + 0.4) * 1e-9)
            vddp[dip] = VDD - sag * (1 - np.abs(t[dip] * 1e9 - fire - 0.2) / 0.2)
        nets = {"xdut.sae": digital(t, 0, sae), "xdut.pre_n": digital(t, 0, pre_n),
                "xdut.done": digital(t, 0, done_changes), "xdut.vddp": vddp}
        nets.update({name: digital(t, 0, changes) for name, changes in lines.items()})
        nets.update({f"xdut.xarray.{name}": wave for name, wave in low.items()})
        return nets
    return access_bench(tmp_path, ACCESS_ROWS, {}, extra=extra)


CYCLE_EXPECTED = {"sae_to_wl_off_ns": 0.44, "wl_pre_gap_ns": 0.02, "resolve_ns": 0.35, "bl_low_min_mv": 200.0,
                  "vddp_sag_mv": 50.0, "vddp_sag_of_supply": 0.05 / VDD}


@pytest.mark.parametrize("order", [1, -1], ids=["worst_last", "worst_first"])
def test_read_cycle_worst_over_reads(tmp_path, order):
    pick = lambda pair: pair[::order]
    wave, table = cycle_bench(tmp_path, pick((0.3, 0.4)), pick((0.2, 0.1)), pick((0.25, 0.35)), pick((0.2, 0.35)),
                              pick((0.03, 0.05)), pick(("wl15", "wl0")))
    values = figures(run("read_cycle", "--wave", wave, "--reads", table, "--column", 4))
    # the ramps of 0.1 ns put the 0.1 and 0.9 crossings 40 ps from the centre of each edge
    assert values == pytest.approx(CYCLE_EXPECTED, abs=2e-3)


def test_read_cycle_gap_goes_negative_with_overlap(tmp_path):
    wave, table = cycle_bench(tmp_path, gaps=(-0.1, 0.2))
    values = figures(run("read_cycle", "--wave", wave, "--reads", table, "--column", 4))
    assert values["wl_pre_gap_ns"] == pytest.approx(-0.18, abs=2e-3)


@pytest.mark.parametrize("damage", [dict(wordlines=("wl15", None)), dict(both=True),
                                    dict(precharge=False), dict(done=False)],
                         ids=["no_wordline", "two_wordlines", "no_precharge", "no_done"])
def test_read_cycle_rejects_missing_events(tmp_path, damage):
    wave, table = cycle_bench(tmp_path, **damage)
    assert_fails(run("read_cycle", "--wave", wave, "--reads", table, "--column", 4))


def test_read_cycle_needs_every_net(tmp_path):
    wave, table = cycle_bench(tmp_path)
    lines = wave.read_text().splitlines()
    names = lines[0].split()
    keep = [index for index, name in enumerate(names) if name != "v(xdut.vddp)"]
    wave.write_text("\n".join(" ".join(line.split()[index] for index in keep) for line in lines) + "\n")
    assert_fails(run("read_cycle", "--wave", wave, "--reads", table, "--column", 4))


# wake

WAKE_CASES = [("first", 0, 100, 75, 0x1234), ("second", 100, 200, 175, 0xBEEF)]
PD_TIMES = ((12, 40), (112, 140))


def wake_bench(tmp_path, wakes, reads, cases=WAKE_CASES):
    """Reads are (clk edge ns, data, delay ns) as driven on dout.

    The lowest changing bit glitches and settles last at the delay, the others settle earlier.
    """
    t = timebase(200)
    pd_changes = []
    ready_changes = []
    for (pd_rise, pd_fall), wake in zip(PD_TIMES, wakes):
        pd_changes += [(pd_rise, 1), (pd_fall, 0)]
        ready_changes += [(pd_rise + 0.5, 0), (pd_fall + wake, 1)]
    changes = {}
    previous = 0x0000
    for edge, data, delay in reads:
        changed = [index for index in range(BITS) if (previous ^ data) >> index & 1]
        for index in changed:
            level = (data >> index) & 1
            if index == changed[0]:
                events = [(0.3 * delay, level), (0.5 * delay, 1 - level), (delay, level)]
            else:
                events = [(0.7 * delay, level)]
            changes.setdefault(index, []).extend((edge + when, new) for when, new in events)
        previous = data
    nets = {"clk": clock(t), "pd": digital(t, 0, pd_changes), "ready": digital(t, 1, ready_changes), "vdd": digital(t, 1)}
    nets.update(word_nets(t, 0x0000, changes))
    wave = write_wave(tmp_path / "wake.txt", t, nets, "{}")
    table = write_cases(tmp_path / "cases.csv", cases)
    return wave, table


def write_cases(path, cases):
    return write_table(
        path,
        "case,start_ns,end_ns,read_edge_ns,data",
        [(case, start, end, edge, f"{data:#06x}") for case, start, end, edge, data in cases],
    )


def wake_reads(first_delay, second_delay):
    return [(75, 0x1234, first_delay), (175, 0xBEEF, second_delay)]


@pytest.mark.parametrize(
    "wakes, delays, expected",
    [
        ((14.0, 9.0), (1.8, 1.0), {"wake_ns": 14.0, "first_data_ns": 36.8, "wake_first_ns": 14.0, "wake_second_ns": 9.0}),
        ((9.0, 14.0), (1.0, 1.8), {"wake_ns": 14.0, "first_data_ns": 36.8, "wake_first_ns": 9.0, "wake_second_ns": 14.0}),
    ],
    ids=["first_case_worst", "last_case_worst"],
)
def test_wake_worst_over_cases(tmp_path, wakes, delays, expected):
    wave, table = wake_bench(tmp_path, wakes, wake_reads(*delays))
    assert figures(run("wake", "--wave", wave, "--cases", table)) == pytest.approx(expected, abs=1e-4)


def test_wake_first_data_without_change(tmp_path):
    cases = [("first", 0, 100, 73.5, 0x1234), ("second", 100, 200, 176, 0x1234)]
    wave, table = wake_bench(tmp_path, (6.0, 7.0), [(75, 0x1234, 1.2)], cases)
    assert figures(run("wake", "--wave", wave, "--cases", table)) == pytest.approx(
        {"wake_ns": 7.0, "first_data_ns": 36.2, "wake_first_ns": 6.0, "wake_second_ns": 7.0}, abs=1e-4
    )
    write_cases(table, [("first", 0, 100, 75, 0x1234), ("second", 100, 200, 177.5, 0x1234)])
    assert figures(run("wake", "--wave", wave, "--cases", table))["first_data_ns"] == pytest.approx(45.0, abs=1e-4)


@pytest.mark.parametrize(
    "wakes, cases",
    [
        ((14.0, 70.0), WAKE_CASES),
        ((14.0, 9.0), [WAKE_CASES[0], ("second", 150, 200, 175, 0xBEEF)]),
        ((14.0, 9.0), [WAKE_CASES[0], ("second", 100, 200, 175, 0xBEEE)]),
        ((14.0, 9.0), [WAKE_CASES[0], ("second", 100, 200, 215, 0xBEEF)]),
        ((14.0, 9.0), [WAKE_CASES[0], ("first", 100, 200, 175, 0xBEEF)]),
        ((14.0, 9.0), [WAKE_CASES[0], ("second", 100, 250, 175, 0xBEEF)]),
        ((14.0, 9.0), [("first", 0, 100, 35, 0x1234), WAKE_CASES[1]]),
    ],
    ids=["no_ready", "no_pd_fall", "wrong_data", "edge_outside", "repeated_case", "window_outside", "read_before_wake"],
)
def test_wake_rejects_missing_events(tmp_path, wakes, cases):
    wave, table = wake_bench(tmp_path, wakes, wake_reads(1.0, 1.0), cases)
    assert_fails(run("wake", "--wave", wave, "--cases", table))


# bad inputs, every script

BENCHES = {
    "pattern": (lambda path: pattern_bench(path), "--reads", "dout7"),
    "access": (lambda path: access_bench(path, ACCESS_ROWS, {}), "--reads", "dout7"),
    "wake": (lambda path: wake_bench(path, (14.0, 9.0), wake_reads(1.0, 1.0)), "--cases", "ready"),
}


def rewrite(path, edit):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(edit(lines)) + "\n")


def drop_column(lines, net):
    index = [waves.net_name(name) for name in lines[0].split()].index(net)
    return [" ".join(field for position, field in enumerate(line.split()) if position != index) for line in lines]


def garble(lines, text):
    middle = len(lines) // 2
    fields = lines[middle].split()
    fields[2] = text
    return lines[:middle] + [" ".join(fields)] + lines[middle + 1 :]


def garble_field(line):
    fields = line.split(",")
    fields[1] = "x1z"
    return ",".join(fields)


WAVE_DAMAGE = {
    "missing_file": lambda path, net: path.unlink(),
    "empty": lambda path, net: path.write_text(""),
    "header_only": lambda path, net: rewrite(path, lambda lines: lines[:1]),
    "missing_vdd": lambda path, net: rewrite(path, lambda lines: drop_column(lines, "vdd")),
    "missing_net": lambda path, net: rewrite(path, lambda lines: drop_column(lines, net)),
    "garbled": lambda path, net: rewrite(path, lambda lines: garble(lines, "1.2e-0x")),
    "nan": lambda path, net: rewrite(path, lambda lines: garble(lines, "nan")),
    "short_line": lambda path, net: rewrite(path, lambda lines: lines[:-1] + [" ".join(lines[-1].split()[:-1])]),
}

TABLE_DAMAGE = {
    "missing_file": lambda path: path.unlink(),
    "empty": lambda path: path.write_text(""),
    "header_only": lambda path: rewrite(path, lambda lines: lines[:1]),
    "missing_column": lambda path: rewrite(path, lambda lines: [",".join(line.split(",")[:-1]) for line in lines]),
    "garbled": lambda path: rewrite(path, lambda lines: [lines[0], garble_field(lines[1])] + lines[2:]),
    "extra_field": lambda path: rewrite(path, lambda lines: [lines[0], lines[1] + ",1"] + lines[2:]),
}


@pytest.mark.parametrize("module", BENCHES)
def test_clean_bench_passes(tmp_path, module):
    build, option, _ = BENCHES[module]
    wave, table = build(tmp_path)
    assert figures(run(module, "--wave", wave, option, table))


@pytest.mark.parametrize("damage", WAVE_DAMAGE)
@pytest.mark.parametrize("module", BENCHES)
def test_bad_wave_fails(tmp_path, module, damage):
    build, option, net = BENCHES[module]
    wave, table = build(tmp_path)
    WAVE_DAMAGE[damage](wave, net)
    assert_fails(run(module, "--wave", wave, option, table))


@pytest.mark.parametrize("damage", TABLE_DAMAGE)
@pytest.mark.parametrize("module", BENCHES)
def test_bad_table_fails(tmp_path, module, damage):
    build, option, _ = BENCHES[module]
    wave, table = build(tmp_path)
    TABLE_DAMAGE[damage](table)
    assert_fails(run(module, "--wave", wave, option, table))


@pytest.mark.parametrize("module", BENCHES)
def test_missing_arguments_fail(module):
    assert run(module).returncode != 0
