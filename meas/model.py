import argparse
import math
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from meas import access, model_decks, waves
from meas.waves import WORD_BITS, MeasError, bit, dout

ROOT = Path(__file__).resolve().parents[1]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PARAMETERS = ("vdd", "t_rwl_s", "t_wl_s", "rbl1_slope_v_per_s", "inv1_trip_v", "t_inv1_s", "rbl2_slope_v_per_s",
              "driver_trip_v", "t_driver_s", "i_cell_a", "i_cell_sigma_a", "c_bl_f", "sa_offset_mean_v",
              "sa_offset_sigma_v", "t_sense_s", "t_out_s")
MODEL_FIGURES = ("model_access_ns", "model_dv_mv")
MONTE_CARLO_FIGURES = ("reads", "read_failures", "read_fail_log10_upper", "read_margin_sigma")
CELL_SAMPLES = 64
SENSE_SAMPLES = 128
SENSE_GROUP = 16
SENSE_RANGE_V = 0.1
SENSE_STEPS = 7
# an offset outside the first range fails the offset rows by far, so its place is needed within tens of mV only
SENSE_WIDE_STEPS = 4
SENSE_SAMPLE_NS = 3.0
CELL_SEED = 11
SENSE_SEED = 23


# parsing

def figures(text, names, where):
    found = {}
    for line in text.splitlines():
        match = re.match(rf"\s*(\w+)\s*=\s*({NUMBER})(?:\s|$)", line)
        if match and match.group(1).lower() in names:
            name = match.group(1).lower()
            value = float(match.group(2))
            # ngspice repeats its measures at the end of a batch run, so only a differing repeat is an error
            if name in found and found[name] != value:
                raise MeasError(f"{where}: {name} printed twice with different values")
            found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasError(f"{where}: no value for {', '.join(missing)}")
    for name, value in found.items():
        if not math.isfinite(value):
            raise MeasError(f"{where}: {name} is {value}")
    return found


def mismatch_header(text, seed):
    pattern = re.compile(r"^(\.lib\s+\S*cornerMOSlv\.lib\s+)(mos_(?:tt|ss|ff|sf|fs))\s*$", re.MULTILINE | re.IGNORECASE)
    matches = pattern.findall(text)
    if len(matches) != 1:
        raise MeasError(f"header: expected one cornerMOSlv.lib section, found {len(matches)}")
    text = pattern.sub(lambda match: f"{match.group(1)}{match.group(2)}_mismatch", text)
    if not re.search(r"^\.option\b.*\bseed=\d+", text, re.MULTILINE | re.IGNORECASE):
        raise MeasError("header: no .option seed= to replace")
    return re.sub(r"(^\.option\b.*\bseed=)\d+", rf"\g<1>{seed}", text, flags=re.MULTILINE | re.IGNORECASE)


def mean_sigma(values, what):
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise MeasError(f"{what}: need at least two samples, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise MeasError(f"{what}: non-finite sample")
    return float(values.mean()), float(values.std(ddof=1))


def chi_square_lower(degrees, z=-1.6448536):
    """Lower quantile of chi-square at the normal quantile z, by the Wilson-Hilferty cube."""
    if degrees < 1:
        raise MeasError(f"chi-square needs at least one degree of freedom, got {degrees}")
    term = 2 / (9 * degrees)
    return degrees * (1 - term + z * math.sqrt(term)) ** 3


def sigma_upper(sigma, count):
    """One-sided 95 % upper bound of a standard deviation measured on count samples."""
    return sigma * math.sqrt((count - 1) / chi_square_lower(count - 1))


# bisection of the sense amplifier offset

def decisions(volts, done, vdd):
    # q is read against vdd/2 either way. An amplifier still undecided at the
    # sample is reported, because it is near its offset only if the sample comes late enough.
    volts = np.asarray(volts, dtype=float)
    done = np.asarray(done, dtype=float)
    if volts.shape != done.shape:
        raise MeasError(f"{volts.size} sense amplifier outputs but {done.size} done flags")
    if not np.all(np.isfinite(volts)) or not np.all(np.isfinite(done)):
        raise MeasError("sense amplifier output is not a number")
    undecided = (done < vdd / 2) | ((volts > 0.1 * vdd) & (volts < 0.9 * vdd))
    return volts > vdd / 2, undecided


def bisect(low, high, ones):
    # q follows bl, so an amplifier that reads 1 at the midpoint has its offset below it
    middle = (low + high) / 2
    return np.where(ones, low, middle), np.where(ones, middle, high)


def on_bound(low, high, limit):
    # an offset beyond the range drives every step the same way, so its interval ends on a bound
    return low <= -limit, high >= limit


def widen(low, high, limit, supply):
    # those that left the range are searched again between the range and the supply
    below, above = on_bound(low, high, limit)
    return np.where(below, -supply, low), np.where(above, supply, high)


def clipped_offsets(low, high, supply):
    """Offsets with any amplifier that never flipped counted at the supply bound."""
    below, above = on_bound(low, high, supply)
    offsets = np.where(below, -supply, np.where(above, supply, (low + high) / 2))
    stuck = np.flatnonzero(below | above)
    if stuck.size and abs(offsets.mean()) >= supply / 2:
        # a clipped sample keeps the sigma above supply / (2 sqrt(n - 1)) only while the mean stays inside this
        raise MeasError(f"sense amplifiers {stuck.tolist()} never flip within the supply and the mean offset "
                        f"{offsets.mean() * 1e3:.0f} mV is beyond half of it, so no sigma can be given")
    return offsets, stuck.tolist()


def rise_access(wave, edge, data):
    """Clock edge to the last vdd/2 crossing of every dout bit that rises to 1."""
    threshold = wave.threshold()
    later = wave.crossings("clk", threshold, "rising", after=edge)
    until = float(later[0]) if later.size else wave.end
    worst = None
    for index in range(WORD_BITS):
        if not bit(data, index):
            continue
        name = dout(index)
        rises = wave.crossings(name, threshold, "rising", after=edge, until=until)
        falls = wave.crossings(name, threshold, "falling", after=edge, until=until)
        if rises.size == 0:
            raise MeasError(f"{wave.path}: {name} never rises after the clk edge at {edge * 1e9:g} ns")
        if falls.size and falls[-1] > rises[-1]:
            raise MeasError(f"{wave.path}: {name} ends low after the clk edge at {edge * 1e9:g} ns")
        delay = (rises[-1] - edge) * 1e9
        worst = delay if worst is None or delay > worst else worst
    if worst is None:
        raise MeasError("no bit of the read word is 1, so access cannot be timed")
    return worst


# results

def access_error(model_ns, transistor_ns):
    if not transistor_ns > 0:
        raise MeasError(f"transistor access {transistor_ns} ns is not positive")
    signed = 100 * (model_ns - transistor_ns) / transistor_ns
    return abs(signed), signed


def write_parameters(path, values):
    missing = [name for name in PARAMETERS if name not in values]
    extra = [name for name in values if name not in PARAMETERS]
    if missing or extra:
        raise MeasError(f"parameters: missing {missing}, unknown {extra}")
    lines = ["# measured on transistors by meas.model"]
    lines += [f"{name} {values[name]:.6e}" for name in PARAMETERS]
    Path(path).write_text("\n".join(lines) + "\n")


# the runs of one bench print from several threads, so each line is written whole
PRINTING = threading.Lock()


def say(line):
    with PRINTING:
        sys.stdout.write(line + "\n")
        sys.stdout.flush()


def report(name, value):
    say(f"{name} = {value:.6g}")


def note(text):
    say(f"note: {text}")


# simulation

class Run:
    def __init__(self, folder, header, netlist, vdd, pdk_root):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.vdd = vdd
        self.pdk_root = pdk_root
        self.undecided = 0
        self.lock = threading.Lock()

    def ngspice(self, name, body, analysis, header=None, extra=(), saves=()):
        header = header or self.header
        title = f"sram16x16 model: {name}"
        deck = model_decks.preamble(title, header, self.netlist, self.pdk_root, extra) + body
        deck += model_decks.control(analysis, saves)
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        log = self.folder / f"{name}.log"
        with log.open("w") as handle:
            # signoff gives this bench one core at each corner, and its runs side
            # by side take more, so they give way to the other benches' runs
            result = subprocess.run(["nice", "-n", "10", "ngspice", "-b", path.name], cwd=self.folder,
                                    stdout=handle, stderr=subprocess.STDOUT)
        text = log.read_text()
        if result.returncode != 0:
            raise MeasError(f"{log}: ngspice exited with {result.returncode}")
        for pattern in ("error", "timestep too small"):
            for line in text.splitlines():
                if pattern in line.lower() and "no error" not in line.lower():
                    raise MeasError(f"{log}: {line.strip()}")
        return text

    def mismatch(self, seed):
        path = self.folder / f"header_mismatch_{seed}.spice"
        path.write_text(mismatch_header(self.header.read_text(), seed))
        return path

    def trips(self):
        text = self.ngspice("trip", model_decks.TRIP, f"dc vin 0 {self.vdd} 1m")
        return figures(text, ("inv1_trip_v", "driver_trip_v"), "trip.log")

    def read_path(self, inv1_trip, driver_trip):
        names = ("t_rwl1", "rbl1_slope", "rbl2_slope", "t_inv1", "t_driver", "t_sense", "t_out", "bl_slope",
                 "t_rwl1_to_sae", "dv_at_sae")
        text = self.ngspice("read_path", model_decks.read_path(inv1_trip, driver_trip), "tran 20p 4n uic",
                            extra=["spice/column.spice", "spice/sense_row.spice", "spice/decoder.spice", "spice/replica_wordline.spice"],
                            saves=model_decks.READ_PATH_SAVES)
        return figures(text, names, "read_path.log")

    def cell_currents(self, header, name, count):
        names = tuple(f"cell_amps{index}" for index in range(count))
        text = self.ngspice(name, model_decks.cells(count), "tran 10p 3n", header=header,
                            saves=[f"vbl{index}#branch" for index in range(count)])
        values = figures(text, names, f"{name}.log")
        return -np.array([values[name] for name in names])

    def sense_decisions(self, header, dv, name):
        q_names = tuple(f"q_volts{index}" for index in range(len(dv)))
        done_names = tuple(f"done_volts{index}" for index in range(len(dv)))
        # the run ends just after the sample, since a measure at its very last point fails
        column = self.held_column()
        text = self.ngspice(name, model_decks.sense_offsets(dv, SENSE_SAMPLE_NS),
                            f"tran 20p {SENSE_SAMPLE_NS + 0.05:g}n", header=header, extra=[column],
                            saves=[f"v(q{index})" for index in range(len(dv))]
                            + [f"v(done{index})" for index in range(len(dv))])
        values = figures(text, q_names + done_names, f"{name}.log")
        ones, undecided = decisions([values[key] for key in q_names], [values[key] for key in done_names],
                                    self.vdd)
        if undecided.any():
            note(f"{name}: sense amplifiers {np.flatnonzero(undecided).tolist()} undecided at "
                 f"{SENSE_SAMPLE_NS:g} ns")
        with self.lock:
            self.undecided += int(undecided.sum())
        return ones

    def held_column(self):
        column = self.folder / "column_held.spice"
        with self.lock:
            if not column.exists():
                try:
                    column.write_text(model_decks.held_column((ROOT / "spice" / "column.spice").read_text(),
                                                              self.netlist.read_text()))
                except ValueError as error:
                    raise MeasError(f"held column: {error}") from error
        return column

    def sense_search(self, header, low, high, name, steps=SENSE_STEPS):
        for step in range(steps):
            ones = self.sense_decisions(header, (low + high) / 2, f"{name}_{step}")
            low, high = bisect(low, high, ones)
        return low, high

    def sense_offsets(self, header, count, name="sense_offset"):
        """Offsets of one deck of count amplifiers, and how many left the first range."""
        low = np.full(count, -SENSE_RANGE_V)
        high = np.full(count, SENSE_RANGE_V)
        low, high = self.sense_search(header, low, high, name)
        below, above = on_bound(low, high, SENSE_RANGE_V)
        beyond = np.flatnonzero(below | above)
        if beyond.size:
            note(f"{name}: sense amplifiers {beyond.tolist()} have an offset beyond {SENSE_RANGE_V * 1e3:g} mV, "
                 f"searched again up to the supply")
            wide_low, wide_high = self.sense_search(header, *widen(low, high, SENSE_RANGE_V, self.vdd),
                                                    f"{name}_wide", SENSE_WIDE_STEPS)
            low, high = np.where(below | above, wide_low, low), np.where(below | above, wide_high, high)
        offsets, stuck = clipped_offsets(low, high, self.vdd)
        if stuck:
            note(f"{name}: sense amplifiers {stuck} never flip within the supply and are counted at "
                 f"{self.vdd * 1e3:g} mV, so the offset sigma is a lower bound")
        return offsets, beyond.size

    def offset_samples(self):
        # Decks of SENSE_GROUP amplifiers, each from a seed of its own, side by
        # side: a deck's analysis grows faster than its size, since every
        # amplifier decides at its own time and the steps follow all of them
        # (one of 128 took about ten times one of 32, two of 16 two thirds of it).
        self.undecided = 0
        self.held_column()
        starts = range(0, SENSE_SAMPLES, SENSE_GROUP)

        def group(number):
            count = min(SENSE_GROUP, SENSE_SAMPLES - starts[number])
            return self.sense_offsets(self.mismatch(SENSE_SEED + number), count, f"sense_offset_g{number}")

        with ThreadPoolExecutor(len(starts)) as pool:
            parts = list(pool.map(group, range(len(starts))))
        report("sa_offsets_beyond_range", sum(outside for _, outside in parts))
        report("sa_undecided_reads", self.undecided)
        return np.concatenate([offsets for offsets, _ in parts])

    def block_runs(self):
        trips = self.trips()
        path = self.read_path(trips["inv1_trip_v"], trips["driver_trip_v"])
        nominal_cell = float(self.cell_currents(self.header, "cell_nominal", 1)[0])
        cells = self.cell_currents(self.mismatch(CELL_SEED), "cell_mismatch", CELL_SAMPLES)
        return trips, path, nominal_cell, cells

    def macro_read(self):
        sys.path.insert(0, str(ROOT / "scripts"))
        import stimulus

        seq = stimulus.Sequence()
        seq.power_up()
        seq.write(15, 0xFFFF)
        seq.read(15, 0xFFFF, record=False, timed=True)
        stimulus.write_bench("model", seq, self.folder)
        # every cell starts stored, as in the other full-macro benches, since
        # 256 cells at mid-rail stop the run at the slow and skewed corners
        stimulus.write_array_state(self.folder, "model_array_state.spice", seq.state)
        read_edge = stimulus.edge_ns(len(seq.edges) - 1)
        marks = f".param t_read={read_edge:.3f}n\n"

        macro = (ROOT / "bench" / "macro.spice").read_text()
        own_core = ".include spice/replica_core.spice\n"
        if own_core not in macro:
            raise MeasError("bench/macro.spice: no replica_core include to replace with the netlist's")
        body = macro.replace(own_core, "") + f".include {self.folder / 'model_stimulus.spice'}\n"
        body += f".include {self.folder / 'model_array_state.spice'}\n" + marks
        body += ".meas tran t_clk when v(clk)='vdd/2' rise=1 td='t_read-1n'\n"
        body += ".meas tran t_rwl when v(xdut.rwl1)='vdd/2' rise=1 td='t_read-1n'\n"
        body += ".meas tran t_wl when v(xdut.wl15)='vdd/2' rise=1 td='t_read-1n'\n"
        body += ".meas tran clk_to_rwl param='t_rwl-t_clk'\n.meas tran clk_to_wl param='t_wl-t_clk'\n"
        nets = ["v(clk)", "v(pd)", "v(ready)", "v(vdd)", "v(xdut.rwl1)", "v(xdut.wl15)"]
        nets += [f"v(dout{index})" for index in range(16)]
        # the read needs at most half a cycle, so the run stops there
        analysis = (f"tran 100p {read_edge + stimulus.PERIOD_NS / 2:.3f}n 0 0.1n\nset wr_singlescale\nset wr_vecnames\nrusage time\n"
                    f"wrdata macro_read.dat {' '.join(nets)}")
        text = self.ngspice("macro_read", body, analysis, saves=nets)
        timing = figures(text, ("clk_to_rwl", "clk_to_wl"), "macro_read.log")
        wave = waves.read(self.folder / "macro_read.dat")
        edge = access.clock_edge(wave, wave.crossings("clk", wave.threshold(), "rising"), read_edge * 1e-9,
                                 "macro_read")
        return timing, rise_access(wave, edge, 0xFFFF)


def run_model(runner, parameters, folder, reads):
    command = ["bash", str(runner), str(parameters)]
    if reads:
        command += ["--reads", str(reads), "--seed", "1"]
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)
    (Path(folder) / "model_run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasError(f"{runner} exited with {result.returncode}: {result.stderr.strip()[-400:]}")
    names = MODEL_FIGURES + (MONTE_CARLO_FIGURES if reads else ())
    return figures(result.stdout, names, str(runner))


def measure(run, reads, runner):
    # The block runs, the offset decks and the macro read need nothing of each
    # other, so they run side by side, one ngspice each, and the bench takes
    # about as long as its longest part.
    with ThreadPoolExecutor(3) as pool:
        blocks = pool.submit(run.block_runs)
        sense = pool.submit(run.offset_samples)
        macro = pool.submit(run.macro_read)
    trips, path, nominal_cell, cells = blocks.result()
    offsets = sense.result()
    timing, transistor_ns = macro.result()
    inv1_trip, driver_trip = trips["inv1_trip_v"], trips["driver_trip_v"]
    cell_mean, cell_sigma = mean_sigma(cells, "cell current")
    offset_mean, offset_sigma = mean_sigma(offsets, "sense offset")

    if not nominal_cell > 0 or not path["bl_slope"] > 0:
        raise MeasError("cell current or bitline slope is not positive")
    values = {
        "vdd": run.vdd,
        "t_rwl_s": timing["clk_to_rwl"],
        "t_wl_s": timing["clk_to_wl"],
        "rbl1_slope_v_per_s": path["rbl1_slope"],
        "inv1_trip_v": inv1_trip,
        "t_inv1_s": path["t_inv1"],
        "rbl2_slope_v_per_s": path["rbl2_slope"],
        "driver_trip_v": driver_trip,
        "t_driver_s": path["t_driver"],
        "i_cell_a": cell_mean,
        "i_cell_sigma_a": cell_sigma,
        "c_bl_f": nominal_cell / path["bl_slope"],
        "sa_offset_mean_v": offset_mean,
        "sa_offset_sigma_v": offset_sigma,
        "t_sense_s": path["t_sense"],
        "t_out_s": path["t_out"],
    }
    parameters = run.folder / "model_parameters.txt"
    write_parameters(parameters, values)

    report("t_rwl_ns", 1e9 * values["t_rwl_s"])
    report("t_wl_ns", 1e9 * values["t_wl_s"])
    report("rbl1_slope_v_per_ns", 1e-9 * values["rbl1_slope_v_per_s"])
    report("inv1_trip_v", inv1_trip)
    report("t_inv1_ns", 1e9 * values["t_inv1_s"])
    report("rbl2_slope_v_per_ns", 1e-9 * values["rbl2_slope_v_per_s"])
    report("driver_trip_v", driver_trip)
    report("t_driver_ns", 1e9 * values["t_driver_s"])
    report("rwl1_to_sae_ns", 1e9 * path["t_rwl1_to_sae"])
    report("dv_at_sae_mv", 1e3 * path["dv_at_sae"])
    report("i_cell_ua", 1e6 * cell_mean)
    report("i_cell_sigma_ua", 1e6 * cell_sigma)
    report("i_cell_nominal_ua", 1e6 * nominal_cell)
    report("c_bl_ff", 1e15 * values["c_bl_f"])
    report("sa_offset_mean_mv", 1e3 * offset_mean)
    report("sa_offset_sigma_mv", 1e3 * offset_sigma)
    report("sa_offset_sigma_upper_mv", 1e3 * sigma_upper(offset_sigma, offsets.size))
    report("t_sense_ns", 1e9 * values["t_sense_s"])
    report("t_out_ns", 1e9 * values["t_out_s"])
    report("transistor_access_ns", transistor_ns)

    model = run_model(runner, parameters, run.folder, reads)
    absolute, signed = access_error(model["model_access_ns"], transistor_ns)
    report("model_access_ns", model["model_access_ns"])
    report("model_dv_mv", model["model_dv_mv"])
    report("access_error_signed_pct", signed)
    report("access_error_pct", absolute)
    if reads:
        report("read_fail_log10_upper", model["read_fail_log10_upper"])
        report("read_margin_sigma", model["read_margin_sigma"])
        report("read_failures", model["read_failures"])


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasError(f"{name} is not set; run this bench through signoff")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meas.model", description="Measure the model's parameters on transistors.")
    parser.add_argument("--runner", default=str(ROOT / "model" / "run_model.sh"))
    parser.add_argument("--reads", type=int, default=0, help="model Monte Carlo reads, 0 for none")
    parser.add_argument("--reads-at", default="ss", help="the corner that runs the Monte Carlo")
    arguments = parser.parse_args(argv)
    try:
        run = Run(environment("SIGNOFF_DIR"), environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
                  float(environment("SIGNOFF_VDD")), environment("PDK_ROOT"))
        if not Path(arguments.runner).is_file():
            raise MeasError(f"{arguments.runner}: no model runner")
        reads = arguments.reads if environment("SIGNOFF_CORNER") == arguments.reads_at else 0
        measure(run, reads, arguments.runner)
    except MeasError as error:
        print(f"meas.model: error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
