import argparse

import numpy as np

from meas import waves
from meas.waves import WORD_BITS, MeasError, bit, dout

EDGE_TOLERANCE = 2e-9


def clock_edge(wave, clock_rises, near, where):
    wave.check_time(near, f"{where}: edge")
    if clock_rises.size == 0:
        raise MeasError(f"{wave.path}: clk never rises")
    nearest = clock_rises[np.argmin(np.abs(clock_rises - near))]
    if abs(nearest - near) > EDGE_TOLERANCE:
        raise MeasError(
            f"{where}: no rising clk edge within {EDGE_TOLERANCE * 1e9:g} ns of {near * 1e9:g} ns"
        )
    return float(nearest)


def measure(wave_path, reads_path, column=None):
    wave = waves.read(wave_path)
    rows = waves.read_table(reads_path, ("edge_ns", "data", "previous"))
    threshold = wave.threshold()
    for index in range(WORD_BITS):
        wave.net(dout(index))
    clock_rises = wave.crossings("clk", threshold, "rising")

    worst = {"access_ns": None, "access_rise_ns": None, "access_fall_ns": None}

    def keep(name, delay):
        if worst[name] is None or delay > worst[name]:
            worst[name] = delay

    for number, row in rows:
        where = f"{reads_path}:{number}"
        edge = clock_edge(wave, clock_rises, waves.parse_time_ns(reads_path, number, row["edge_ns"]), where)
        data = waves.parse_word(reads_path, number, row["data"])
        previous = waves.parse_word(reads_path, number, row["previous"])
        if data == previous:
            raise MeasError(f"{where}: data equals previous, so no bit changes and access cannot be timed")
        later = clock_rises[clock_rises > edge]
        until = float(later[0]) if later.size else wave.end

        for index in range(WORD_BITS):
            if bit(data, index) == bit(previous, index):
                continue
            name = dout(index)
            rises = wave.crossings(name, threshold, "rising", after=edge, until=until)
            falls = wave.crossings(name, threshold, "falling", after=edge, until=until)
            if rises.size == 0 and falls.size == 0:
                raise MeasError(f"{where}: {name} never crosses vdd/2 after the clk edge at {edge * 1e9:g} ns")
            rising = bit(data, index) == 1
            last_rise = rises[-1] if rises.size else -np.inf
            last_fall = falls[-1] if falls.size else -np.inf
            if (last_rise > last_fall) != rising:
                raise MeasError(
                    f"{where}: {name} ends {'low' if rising else 'high'} after the clk edge "
                    f"at {edge * 1e9:g} ns, expected {'high' if rising else 'low'}"
                )
            delay = (max(last_rise, last_fall) - edge) * 1e9
            keep("access_ns", delay)
            keep("access_rise_ns" if rising else "access_fall_ns", delay)

    for name, value in worst.items():
        if value is None:
            change = "0 to 1" if name == "access_rise_ns" else "1 to 0"
            raise MeasError(f"{reads_path}: no bit goes {change} in any read, so {name} is undefined")
    figures = list(worst.items())
    if column is not None:
        figures += differential_at_sae(wave, clock_rises, rows, reads_path, column)
    return figures


def differential_at_sae(wave, clock_rises, rows, reads_path, column):
    """Bitline differential of one column where sae first rises through vdd/2 in each read."""
    bitline, complement = f"xdut.xarray.bl{column}", f"xdut.xarray.blb{column}"
    threshold = wave.threshold()
    differentials = []
    for number, row in rows:
        where = f"{reads_path}:{number}"
        edge = clock_edge(wave, clock_rises, waves.parse_time_ns(reads_path, number, row["edge_ns"]), where)
        later = clock_rises[clock_rises > edge]
        until = float(later[0]) if later.size else wave.end
        fires = wave.crossings("xdut.sae", threshold, "rising", after=edge, until=until)
        if fires.size == 0:
            raise MeasError(f"{where}: sae never rises after the clk edge at {edge * 1e9:g} ns")
        differentials.append(abs(wave.value(bitline, fires[0]) - wave.value(complement, fires[0])))
    return [("dv_at_sae_mv", 1e3 * min(differentials)), ("dv_at_sae_max_mv", 1e3 * max(differentials))]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meas.access", description="Time clk edge to valid dout for reads.")
    parser.add_argument("--wave", required=True, help="ngspice wrdata file")
    parser.add_argument("--reads", required=True, help="CSV with edge_ns,data,previous")
    parser.add_argument("--column", type=int, help="also the bitline differential of this column at sae")
    arguments = parser.parse_args(argv)
    return measure(arguments.wave, arguments.reads, arguments.column)


if __name__ == "__main__":
    waves.run("meas.access", main)
