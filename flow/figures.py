import argparse
import re
import sys
from pathlib import Path

SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
CORNER = re.compile(r"^corner (\w+)$")
ROUTE_COUNT = re.compile(r"Number of violations = (\d+)")
DRC_ENTRY = re.compile(r"^\s*violation type:")


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text()


def corner_slacks(text, source="report"):
    """Corner name and {"max": ns, "min": ns} from one corner's session log."""
    corners = [match.group(1) for match in map(CORNER.match, text.splitlines()) if match]
    if len(corners) != 1:
        raise ReportError(f"{source}: expected one 'corner NAME' line, found {len(corners)}")
    slacks = {}
    for line in text.splitlines():
        match = SLACK.match(line.strip())
        if not match:
            continue
        side, value = match.groups()
        if side in slacks:
            raise ReportError(f"{source}: two worst {side} slacks")
        try:
            slacks[side] = float(value)
        except ValueError:
            raise ReportError(f"{source}: unreadable {side} slack '{value}'") from None
        if slacks[side] != slacks[side] or abs(slacks[side]) == float("inf"):
            raise ReportError(f"{source}: {side} slack is {value}, so no path is timed")
    for side in ("max", "min"):
        if side not in slacks:
            raise ReportError(f"{source}: no worst {side} slack")
    return corners[0], slacks


def worst_slacks(texts):
    """Worst setup and hold slack over the corners' logs, and the corner of each."""
    found = {}
    for source, text in texts:
        corner, slacks = corner_slacks(text, source)
        if corner in found:
            raise ReportError(f"{source}: corner {corner} given twice")
        found[corner] = slacks
    if not found:
        raise ReportError("no corner reports")
    setup = min(found, key=lambda corner: found[corner]["max"])
    hold = min(found, key=lambda corner: found[corner]["min"])
    return (found[setup]["max"], setup), (found[hold]["min"], hold)


def route_violations(log_text, drc_text):
    """Violations left by the detailed router, the larger of its last count and its report's entries."""
    counts = ROUTE_COUNT.findall(log_text)
    if not counts:
        raise ReportError("the routing log has no violation count")
    entries = sum(1 for line in drc_text.splitlines() if DRC_ENTRY.match(line))
    if drc_text.strip() and not entries:
        raise ReportError("the DRC report has text but no violation entry")
    return max(int(counts[-1]), entries)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--slack", nargs="+", required=True)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--route-drc", required=True)
    args = parser.parse_args(argv)
    try:
        (setup, setup_corner), (hold, hold_corner) = worst_slacks(
            [(path, read(path)) for path in args.slack])
        violations = route_violations(read(args.route_log), read(args.route_drc))
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"worst setup at {setup_corner}, worst hold at {hold_corner}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
