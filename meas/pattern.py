import argparse

from meas import waves
from meas.waves import WORD_BITS, MeasError, bit, dout

WORDS = 16
HIGH = 0.8
LOW = 0.2


def measure(wave_path, reads_path):
    wave = waves.read(wave_path)
    rows = waves.read_table(reads_path, ("sample_ns", "word", "data"))
    vdd = wave.vdd()
    for index in range(WORD_BITS):
        wave.net(dout(index))

    errors = 0
    compared = 0
    for number, row in rows:
        sample = waves.parse_time_ns(reads_path, number, row["sample_ns"])
        try:
            word = int(row["word"])
        except ValueError:
            raise MeasError(f"{reads_path}:{number}: {row['word']!r} is not a word address") from None
        if not 0 <= word < WORDS:
            raise MeasError(f"{reads_path}:{number}: word {word} is not one of the {WORDS} words")
        expected = waves.parse_word(reads_path, number, row["data"])
        sample = wave.check_time(sample, f"{reads_path}:{number}: sample")

        # a level between the two bounds is undecided and counts as wrong
        for index in range(WORD_BITS):
            level = wave.value(dout(index), sample) / vdd
            right = level > HIGH if bit(expected, index) else level < LOW
            errors += not right
            compared += 1

    return [("errors", errors), ("reads", compared)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meas.pattern", description="Count bits read wrong at given sample times.")
    parser.add_argument("--wave", required=True, help="ngspice wrdata file")
    parser.add_argument("--reads", required=True, help="CSV with sample_ns,word,data")
    arguments = parser.parse_args(argv)
    return measure(arguments.wave, arguments.reads)


if __name__ == "__main__":
    waves.run("meas.pattern", main)
