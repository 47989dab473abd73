import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_figures", ROOT / "flow" / "figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)


def run(capsys, slack, log="route_clean.log", drc="route_drc_clean.rpt"):
    status = figures.main(["--slack", *(str(CASES / name) for name in slack),
                           "--route-log", str(CASES / log), "--route-drc", str(CASES / drc)])
    return status, capsys.readouterr()


def printed(out):
    values = {}
    for line in out.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = value
    return values


# known answer, worst picked in both orders

@pytest.mark.parametrize("order", [("slack_slow.rpt", "slack_fast.rpt"), ("slack_fast.rpt", "slack_slow.rpt")])
def test_worst_over_corners(capsys, order):
    status, output = run(capsys, order)
    assert status == 0
    values = printed(output.out)
    assert float(values["setup_slack_ns"]) == pytest.approx(2.0187, abs=1e-4)
    assert float(values["hold_slack_ns"]) == pytest.approx(0.1264, abs=1e-4)
    assert values["route_violations"] == "0"
    assert "worst setup at slow, worst hold at fast" in output.out


def test_one_corner_report():
    corner, slacks = figures.corner_slacks((CASES / "slack_slow.rpt").read_text())
    assert corner == "slow"
    assert slacks == {"max": 2.0187, "min": 0.2434}


def test_negative_slack_is_kept():
    text = "corner slow\nworst slack max -0.3120\nworst slack min 0.0500\n"
    fast = "corner fast\nworst slack max 1.0000\nworst slack min -0.0200\n"
    for pair in ([("a", text), ("b", fast)], [("b", fast), ("a", text)]):
        (setup, setup_corner), (hold, hold_corner) = figures.worst_slacks(pair)
        assert (setup, setup_corner) == (-0.312, "slow")
        assert (hold, hold_corner) == (-0.02, "fast")


# routing

def test_last_router_count_counts():
    assert figures.route_violations((CASES / "route_clean.log").read_text(), "") == 0
    assert figures.route_violations((CASES / "route_open.log").read_text(), "") == 2


def test_drc_report_entries(capsys):
    status, output = run(capsys, ["slack_slow.rpt", "slack_fast.rpt"], drc="route_drc_two.rpt")
    assert status == 0
    assert printed(output.out)["route_violations"] == "2"


# missing or garbled input

@pytest.mark.parametrize("slack", [
    ["slack_slow.rpt", "slack_fast_garbled.rpt"],
    ["slack_slow_no_hold.rpt", "slack_fast.rpt"],
    ["slack_slow_untimed.rpt", "slack_fast.rpt"],
    ["slack_slow.rpt", "slack_slow.rpt"],
    ["slack_slow.rpt", "absent.rpt"],
])
def test_bad_slack_report_fails(capsys, slack):
    status, output = run(capsys, slack)
    assert status != 0
    assert "slack_ns" not in output.out


@pytest.mark.parametrize("log, drc", [
    ("route_no_count.log", "route_drc_clean.rpt"),
    ("absent.log", "route_drc_clean.rpt"),
    ("route_clean.log", "absent.rpt"),
    ("route_clean.log", "route_drc_garbled.rpt"),
])
def test_bad_route_report_fails(capsys, log, drc):
    status, output = run(capsys, ["slack_slow.rpt", "slack_fast.rpt"], log, drc)
    assert status != 0
    assert "route_violations" not in output.out


def test_report_without_corner_fails():
    with pytest.raises(figures.ReportError):
        figures.corner_slacks("worst slack max 1.0\nworst slack min 0.1\n")
