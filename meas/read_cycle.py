import argparse

import numpy as np

from meas import access, waves
from meas.waves import MeasError, bit

WORDLINE_OFF = 0.1
PRECHARGE_ON = 0.9


def first(times, what, where):
    if times.size == 0:
        raise MeasError(f"{where}: {what}")
    return float(times[0])


def read_wordline(wave, names, edge, until, threshold, where):
    """The one saved wordline that rises in this read."""
    rising = [name for name in names if wave.crossings(name, threshold, "rising", after=edge, until=until).size]
    if len(rising) != 1:
        found = ", ".join(rising) if rising else "none"
        raise MeasError(f"{where}: expected one saved wordline to rise after the clk edge, found {found}")
    return rising[0]


def measure(wave_path, reads_path, column):
    wave = waves.read(wave_path)
    rows = waves.read_table(reads_path, ("edge_ns", "data", "previous"))
    supply = wave.vdd()
    half = supply / 2
    wordlines = sorted(name for name in wave.nets if name.startswith("xdut.wl") and name[7:].isdigit())
    if not wordlines:
        raise MeasError(f"{wave.path}: no wordline xdut.wl<n> saved")
    for name in ("xdut.sae", "xdut.done", "xdut.pre_n", "xdut.vddp", "vdd"):
        wave.net(name)
    clock_rises = wave.crossings("clk", half, "rising")

    stop, gap, resolve, lowest, sag = [], [], [], [], []
    for number, row in rows:
        where = f"{reads_path}:{number}"
        edge = access.clock_edge(wave, clock_rises, waves.parse_time_ns(reads_path, number, row["edge_ns"]), where)
        later = clock_rises[clock_rises > edge]
        until = float(later[0]) if later.size else wave.end
        data = waves.parse_word(reads_path, number, row["data"])

        sae = first(wave.crossings("xdut.sae", half, "rising", after=edge, until=until),
                    f"sae never rises after the clk edge at {edge * 1e9:g} ns", where)
        wordline = read_wordline(wave, wordlines, edge, until, half, where)
        off = first(wave.crossings(wordline, WORDLINE_OFF * supply, "falling", after=sae, until=until),
                    f"{wordline} never falls below {WORDLINE_OFF:g} of the supply after sae", where)
        precharge = first(wave.crossings("xdut.pre_n", PRECHARGE_ON * supply, "falling", after=sae, until=until),
                          f"pre_n never falls below {PRECHARGE_ON:g} of the supply after sae", where)
        done = first(wave.crossings("xdut.done", half, "rising", after=sae, until=until),
                     "done never rises after sae", where)

        # the bitline that the read cell pulls down, from sae to the next edge
        low = f"xdut.xarray.{'blb' if bit(data, column) else 'bl'}{column}"
        span = (wave.time >= sae) & (wave.time <= until)
        window = (wave.time >= edge) & (wave.time <= until)
        stop.append(off - sae)
        gap.append(precharge - off)
        resolve.append(done - sae)
        lowest.append(float(wave.net(low)[span].min()))
        sag.append(float((wave.net("vdd")[window] - wave.net("xdut.vddp")[window]).max()))

    return [
        ("sae_to_wl_off_ns", 1e9 * max(stop)),
        ("wl_pre_gap_ns", 1e9 * min(gap)),
        ("resolve_ns", 1e9 * max(resolve)),
        ("bl_low_min_mv", 1e3 * min(lowest)),
        ("vddp_sag_mv", 1e3 * max(sag)),
        ("vddp_sag_of_supply", max(sag) / supply),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meas.read_cycle",
                                     description="Time the end of each read: wordline off, precharge on, done.")
    parser.add_argument("--wave", required=True, help="ngspice wrdata file")
    parser.add_argument("--reads", required=True, help="CSV with edge_ns,data,previous")
    parser.add_argument("--column", type=int, required=True, help="the column whose bitlines are saved")
    arguments = parser.parse_args(argv)
    return measure(arguments.wave, arguments.reads, arguments.column)


if __name__ == "__main__":
    waves.run("meas.read_cycle", main)
