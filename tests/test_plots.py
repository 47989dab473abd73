import importlib.util
import math
import pathlib
import random
import shutil

import pytest
from PIL import Image

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "plots"
CORNER_RUNS = ("tt", "ss", "ff", "sf", "fs", "tt_vdd_0.9")


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


plots = load("plots")
CONFIG = plots.load_config(CASES / "config.toml")


def sense_run(tmp_path):
    sense = tmp_path / "run" / "spec" / "sense"
    for number in range(1, 5):
        (sense / f"ss_sample_{number}").mkdir(parents=True)
        shutil.copy(CASES / f"sample_{number}.log", sense / f"ss_sample_{number}" / "run.log")
    for name in CORNER_RUNS:
        (sense / name).mkdir()
        shutil.copy(CASES / f"corner_{name}.log", sense / name / "run.log")
    shutil.copy(CASES / "values.csv", sense.parent / "values.csv")
    return tmp_path / "run"


def png(path):
    image = Image.open(path)
    return image.size, image.text.get("Source"), path.stat().st_size


# waveforms, as (time in ns, level) points per net

READ_POINTS = {
    "time": (0.0, 4.95, 5.05, 5.5, 6.0, 6.5, 7.0, 7.5, 8.0, 12.0),
    "v(clk)": (0, 0, 1.2, 1.2, 1.2, 1.2, 1.2, 1.2, 1.2, 1.2),
    "v(vdd)": (1.2,) * 10,
    "v(dout0)": (0, 0, 0, 0, 0, 0, 0, 1.2, 1.2, 1.2),
    "v(xdut.wl0)": (0,) * 10,
    "v(xdut.wl15)": (0, 0, 0, 0, 1.2, 1.2, 1.2, 0, 0, 0),
    "v(xdut.rwl1)": (0, 0, 0, 0, 1.2, 1.2, 1.2, 0, 0, 0),
    "v(xdut.sae)": (0, 0, 0, 0, 0, 0, 1.2, 1.2, 1.2, 0),
    "v(xdut.done)": (0, 0, 0, 0, 0, 0, 0, 1.2, 1.2, 0),
    "v(xdut.pre_n)": (0, 0, 1.2, 1.2, 1.2, 1.2, 1.2, 0, 0, 0),
}

# pd released at 5.05 ns, ready at 20.05 ns, dout0 after the read at 25 ns
WAKE_POINTS = {
    "time": (0.0, 5.0, 5.1, 15.0, 17.0, 20.0, 20.1, 24.95, 25.05, 27.0, 27.5, 30.0, 40.0),
    "v(clk)": (0, 0, 0, 0, 0, 0, 0, 0, 1.2, 1.2, 1.2, 1.2, 1.2),
    "v(pd)": (1.2, 1.2, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0),
    "v(ready)": (0, 0, 0, 0, 0, 0, 1.2, 1.2, 1.2, 1.2, 1.2, 1.2, 1.2),
    "v(vdd)": (1.2,) * 13,
    "v(dout0)": (0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1.2, 1.2, 1.2),
    **{f"v(dout{index})": (0,) * 13 for index in range(1, 16)},
    "v(xdut.vddp)": (0, 0, 0, 0, 1.2, 1.2, 1.2, 1.2, 1.2, 1.2, 1.2, 1.2, 1.2),
}


def wave_run(tmp_path, bench, points, name="waves"):
    folder = tmp_path / name / "spec" / bench / "ss_temp_-40"
    folder.mkdir(parents=True)
    columns = list(points)
    lines = [" ".join(columns)]
    for row in zip(*points.values()):
        lines.append(" ".join([f"{row[0]}e-9", *map(str, row[1:])]))
    (folder / f"{bench}.dat").write_text("\n".join(lines) + "\n")
    values = tmp_path / name / "spec" / "values.csv"
    if not values.exists():
        shutil.copy(CASES / "waves_values.csv", values)
    return tmp_path / name


# run logs

def test_figure_reads_the_named_line():
    assert plots.figure(CASES / "sample_2.log", "sae_cascade_ns") == pytest.approx(1.06)
    assert plots.figure(CASES / "sample_2.log", "sae_conventional_ns") == pytest.approx(1.00)


def test_figure_fails_on_garbled_missing_or_repeated_line(tmp_path):
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.figure(CASES / "garbled.log", "sae_cascade_ns")
    with pytest.raises(plots.PlotError, match="no figure"):
        plots.figure(CASES / "garbled.log", "sae_delay_ratio")
    with pytest.raises(plots.PlotError, match="no such run log"):
        plots.figure(tmp_path / "run.log", "dv_mv")
    twice = tmp_path / "twice.log"
    twice.write_text("dv_mv = 400\ndv_mv = 410\n")
    with pytest.raises(plots.PlotError, match="2 times"):
        plots.figure(twice, "dv_mv")


# sense-enable histogram

def test_histogram_known_sigmas(tmp_path):
    run = sense_run(tmp_path)
    result = plots.plot_histogram(run, tmp_path, CONFIG)
    assert result["samples"] == 4
    assert result["sigma_ns"]["sae_cascade_ns"] == pytest.approx(math.sqrt(0.0036 / 3), rel=1e-9)
    assert result["sigma_ns"]["sae_conventional_ns"] == pytest.approx(math.sqrt(0.0144 / 3), rel=1e-9)
    assert result["ratio"] == pytest.approx(0.5, rel=1e-9)
    size, source, length = png(tmp_path / "sae_histogram.png")
    assert size == (640, 400)
    assert source == str(run)
    assert length < 60_000


def test_histogram_fails_when_values_disagree(tmp_path):
    run = sense_run(tmp_path)
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text().replace("0.034641016151377574", "0.06928203230275515"))
    with pytest.raises(plots.PlotError, match="values.csv gives"):
        plots.plot_histogram(run, tmp_path, CONFIG)


def test_histogram_fails_on_missing_sample_log(tmp_path):
    run = sense_run(tmp_path)
    (run / "spec" / "sense" / "ss_sample_3" / "run.log").unlink()
    with pytest.raises(plots.PlotError, match="no such run log"):
        plots.plot_histogram(run, tmp_path, CONFIG)


def test_histogram_fails_on_missing_sample_folder(tmp_path):
    run = sense_run(tmp_path)
    shutil.rmtree(run / "spec" / "sense" / "ss_sample_2")
    with pytest.raises(plots.PlotError, match="sample folders 2"):
        plots.plot_histogram(run, tmp_path, CONFIG)


def test_histogram_fails_on_garbled_sample(tmp_path):
    run = sense_run(tmp_path)
    shutil.copy(CASES / "garbled.log", run / "spec" / "sense" / "ss_sample_4" / "run.log")
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.plot_histogram(run, tmp_path, CONFIG)


def test_sigma_needs_two_samples():
    with pytest.raises(plots.PlotError):
        plots.sigma([1.0])


# bitline differential bars

def test_bars_keep_the_fixed_order():
    found = list(zip(CORNER_RUNS, (500, 400, 600, 420, 380, 300)))
    expected = list(found)
    assert plots.order_bars(reversed(found)) == expected
    shuffled = list(found)
    random.Random(3).shuffle(shuffled)
    assert plots.order_bars(shuffled) == expected


def test_bars_fail_on_missing_or_repeated_run():
    found = list(zip(CORNER_RUNS, (500, 400, 600, 420, 380, 300)))
    with pytest.raises(plots.PlotError, match="tt_vdd_0.9"):
        plots.order_bars(found[:-1])
    with pytest.raises(plots.PlotError, match="twice"):
        plots.order_bars(found + [("ss", 410)])


def test_bars_from_run(tmp_path):
    run = sense_run(tmp_path)
    result = plots.plot_bars(run, tmp_path, CONFIG)
    assert result["runs"] == list(CORNER_RUNS)
    assert result["dv_mv"] == pytest.approx([500, 400, 600, 420, 380, 300])
    assert (result["floor"], result["limit"]) == (100, 60)
    vdd = {"tt": 1.2, "ss": 1.08, "ff": 1.32, "sf": 1.08, "fs": 1.08, "tt_vdd_0.9": 0.9}
    assert result["ceilings_mv"] == pytest.approx([650 * vdd[name] for name in CORNER_RUNS])
    size, source, length = png(tmp_path / "bl_differential.png")
    assert size == (640, 400)
    assert source == str(run)
    assert length < 60_000


def test_bars_fail_on_missing_corner(tmp_path):
    run = sense_run(tmp_path)
    shutil.rmtree(run / "spec" / "sense" / "tt_vdd_0.9")
    with pytest.raises(plots.PlotError, match="no such run log"):
        plots.plot_bars(run, tmp_path, CONFIG)


def test_conditions_of_run_folders():
    assert plots.conditions(CONFIG, "ss_temp_-40") == ("ss", 1.08, -40)
    assert plots.conditions(CONFIG, "fs_temp_125") == ("fs", 1.08, 125)
    assert plots.conditions(CONFIG, "tt_vdd_0.9") == ("tt", 0.9, 27)
    assert plots.conditions(CONFIG, "ss_sample_12") == ("ss", 1.08, -40)
    with pytest.raises(plots.PlotError):
        plots.conditions(CONFIG, "nokit_temp_27")


def test_netlist_names_the_extracted_cells():
    values = [{"row": "access_time", "netlist": "configured"}, {"row": "wake_time", "netlist": "schematic"}]
    assert plots.netlist_of(values, ("access_time",), CONFIG, "case") == "schematic, replica_core extracted"
    assert plots.netlist_of(values, ("wake_time",), CONFIG, "case") == "schematic"
    with pytest.raises(plots.PlotError, match="unknown"):
        plots.netlist_of(values, ("pd_current",), CONFIG, "case")
    with pytest.raises(plots.PlotError, match="not known"):
        plots.netlist_of([{"row": "access_time", "netlist": "nokit"}], ("access_time",), CONFIG, "case")


# waveforms

def test_read_plot_finds_the_wordline(tmp_path):
    folder = wave_run(tmp_path, "read", READ_POINTS)
    result = plots.plot_read([folder], tmp_path, CONFIG, CASES / "read_access.csv")
    assert result["wordline"] == "xdut.wl15"
    assert result["bit"] == 0
    assert result["edge"] == pytest.approx(5.0e-9)
    size, source, length = png(tmp_path / "read_ss_cold.png")
    assert size == (640, 400)
    assert source == str(folder)
    assert length < 60_000


def test_read_plot_takes_the_second_folder(tmp_path):
    empty = tmp_path / "run"
    (empty / "spec").mkdir(parents=True)
    folder = wave_run(tmp_path, "read", READ_POINTS)
    result = plots.plot_read([empty, folder], tmp_path, CONFIG, CASES / "read_access.csv")
    assert result["folder"] == folder


def test_read_plot_fails_without_inner_nets(tmp_path):
    points = {name: values for name, values in READ_POINTS.items() if name != "v(xdut.sae)"}
    folder = wave_run(tmp_path, "read", points)
    with pytest.raises(plots.PlotError, match="xdut.sae"):
        plots.plot_read([folder], tmp_path, CONFIG, CASES / "read_access.csv")
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.plot_read([tmp_path / "nowhere"], tmp_path, CONFIG, CASES / "read_access.csv")


def test_wake_plot_times_pd_to_ready(tmp_path):
    folder = wave_run(tmp_path, "wake", WAKE_POINTS)
    result = plots.plot_wake([folder], tmp_path, CONFIG, CASES / "wake_cases.csv")
    assert result["wake_ns"] == pytest.approx(15.0, abs=1e-6)
    assert result["bit"] == 0
    size, source, length = png(tmp_path / "wake.png")
    assert size == (640, 400)
    assert source == str(folder)
    assert length < 60_000


def test_main_fails_on_missing_run_folder(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        plots.main(["--run", str(tmp_path / "nowhere"), "--out", str(tmp_path), "--config", str(CASES / "config.toml")])
    assert stop.value.code == 1
    assert "no such run folder" in capsys.readouterr().err
