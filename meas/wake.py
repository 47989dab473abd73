import argparse
import re

from meas import waves
from meas.waves import WORD_BITS, MeasError, bit, dout

EDGE_LEAD = 2e-9


def measure_case(wave, threshold, case, start, end, read_edge, data, where):
    pd_falls = wave.crossings("pd", threshold, "falling", after=start, until=end)
    if pd_falls.size == 0:
        raise MeasError(f"{where}: pd does not fall in case {case}")
    pd_fall = float(pd_falls[0])

    ready_rises = wave.crossings("ready", threshold, "rising", after=pd_fall, until=end)
    if ready_rises.size == 0:
        raise MeasError(f"{where}: ready does not rise after the pd fall in case {case}")
    wake = float(ready_rises[0]) - pd_fall
    if wake <= 0:
        raise MeasError(f"{where}: wake time {wake * 1e9:g} ns is not positive in case {case}")

    clock_rises = wave.crossings("clk", threshold, "rising", after=start, until=end)
    issued = clock_rises[clock_rises >= read_edge - EDGE_LEAD]
    if issued.size == 0:
        raise MeasError(f"{where}: no rising clk edge at or after {(read_edge - EDGE_LEAD) * 1e9:g} ns in case {case}")
    edge = float(issued[0])
    later = clock_rises[clock_rises > edge]
    until = float(later[0]) if later.size else end

    # data counts from the clk edge when dout already shows it
    settled = edge
    for index in range(WORD_BITS):
        changes = wave.crossings(dout(index), threshold, "both", after=edge, until=until)
        if changes.size:
            settled = max(settled, float(changes[-1]))
    wrong = [
        dout(index)
        for index in range(WORD_BITS)
        if (wave.value(dout(index), until) > threshold) != bool(bit(data, index))
    ]
    if wrong:
        raise MeasError(f"{where}: dout differs from {data:#06x} after the read in case {case} ({', '.join(wrong)})")
    first_data = settled - pd_fall
    if first_data <= 0:
        raise MeasError(f"{where}: first data {first_data * 1e9:g} ns is not positive in case {case}")
    return wake * 1e9, first_data * 1e9


def measure(wave_path, cases_path):
    wave = waves.read(wave_path)
    rows = waves.read_table(cases_path, ("case", "start_ns", "end_ns", "read_edge_ns", "data"))
    threshold = wave.threshold()
    for name in ("clk", "pd", "ready"):
        wave.net(name)
    for index in range(WORD_BITS):
        wave.net(dout(index))

    cases = []
    seen = set()
    for number, row in rows:
        where = f"{cases_path}:{number}"
        case = row["case"]
        if not re.fullmatch(r"\w+", case, flags=re.ASCII):
            raise MeasError(f"{where}: case name {case!r} must be letters, digits and underscores")
        if case in seen:
            raise MeasError(f"{where}: case {case} appears twice")
        seen.add(case)
        start = waves.parse_time_ns(cases_path, number, row["start_ns"])
        end = waves.parse_time_ns(cases_path, number, row["end_ns"])
        read_edge = waves.parse_time_ns(cases_path, number, row["read_edge_ns"])
        data = waves.parse_word(cases_path, number, row["data"])
        start = wave.check_time(start, f"{where}: window start")
        end = wave.check_time(end, f"{where}: window end")
        if end <= start:
            raise MeasError(f"{where}: window of case {case} ends before it starts")
        if not start <= read_edge <= end:
            raise MeasError(f"{where}: read edge of case {case} lies outside its window")
        cases.append((case, *measure_case(wave, threshold, case, start, end, read_edge, data, where)))

    figures = [
        ("wake_ns", max(wake for _, wake, _ in cases)),
        ("first_data_ns", max(first_data for _, _, first_data in cases)),
    ]
    figures += [(f"wake_{case}_ns", wake) for case, wake, _ in cases]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meas.wake", description="Time power-down release to ready and first data.")
    parser.add_argument("--wave", required=True, help="ngspice wrdata file")
    parser.add_argument("--cases", required=True, help="CSV with case,start_ns,end_ns,read_edge_ns,data")
    arguments = parser.parse_args(argv)
    return measure(arguments.wave, arguments.cases)


if __name__ == "__main__":
    waves.run("meas.wake", main)
