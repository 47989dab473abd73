#!/usr/bin/env python3
"""CPU time of every ngspice run under a signoff output folder.

python3 scripts/cpu_times.py build/signoff/sram16x16

Prints one row a run (bench, corner, seconds) as a Markdown table, from the
"Total analysis time" line that ngspice writes at the end of its log. A log
without that line (a run that crashed or was stopped) is listed as missing.
"""

import pathlib
import re
import sys


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: cpu_times.py SIGNOFF_FOLDER")
    root = pathlib.Path(sys.argv[1])
    logs = sorted(root.glob("**/run.log"))
    if not logs:
        sys.exit(f"cpu_times: no run.log under {root}")
    print("| Bench | Run | CPU s |")
    print("|---|---|---|")
    for log in logs:
        found = re.findall(r"Total analysis time \(seconds\) = ([0-9.]+)", log.read_text(errors="replace"))
        seconds = f"{float(found[-1]):.0f}" if found else "missing"
        print(f"| {log.parent.parent.name} | {log.parent.name} | {seconds} |")


if __name__ == "__main__":
    main()
