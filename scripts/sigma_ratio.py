#!/usr/bin/env python3
"""Sigma ratio of the long sense run with its upper confidence bound.

python3 scripts/sigma_ratio.py RUN_FOLDER [--samples N] [--limit 0.8]

RUN_FOLDER holds one folder a mismatch sample, each with the run.log of the
sense bench. The ratio is resampled in pairs (both paths of a sample stay
together) with a fixed seed, and the run fails when the one-sided 95 % upper
bound is above the limit or when fewer samples than asked for gave a value.
"""

import argparse
import pathlib
import re
import sys

import numpy

FIGURES = ("sae_cascade_ns", "sae_conventional_ns")


def read_samples(folder):
    logs = sorted(pathlib.Path(folder).glob("*sample_*/run.log"))
    if not logs:
        sys.exit(f"sigma_ratio: no sample logs under {folder}")
    rows = []
    for log in logs:
        text = log.read_text(errors="replace")
        values = []
        for name in FIGURES:
            found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.M)
            if not found:
                sys.exit(f"sigma_ratio: {log} has no {name}")
            try:
                values.append(float(found[-1]))
            except ValueError:
                sys.exit(f"sigma_ratio: {log} gives {name} = {found[-1]}")
        rows.append(values)
    return numpy.array(rows)


def upper_bound(pairs, resamples=4000, seed=1):
    generator = numpy.random.default_rng(seed)
    count = len(pairs)
    ratios = numpy.empty(resamples)
    for index in range(resamples):
        pick = pairs[generator.integers(0, count, count)]
        ratios[index] = pick[:, 0].std(ddof=1) / pick[:, 1].std(ddof=1)
    return float(numpy.quantile(ratios, 0.95))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    parser.add_argument("--samples", type=int, default=1000)
    parser.add_argument("--limit", type=float, default=0.8)
    args = parser.parse_args()

    pairs = read_samples(args.folder)
    ratio = pairs[:, 0].std(ddof=1) / pairs[:, 1].std(ddof=1)
    bound = upper_bound(pairs)
    print(f"samples = {len(pairs)}")
    print(f"mean_ratio = {pairs[:, 0].mean() / pairs[:, 1].mean():.4f}")
    print(f"sigma_ratio = {ratio:.4f}")
    print(f"sigma_ratio_upper95 = {bound:.4f}")
    if len(pairs) < args.samples:
        sys.exit(f"sigma_ratio: {len(pairs)} samples, {args.samples} asked for")
    if bound > args.limit:
        sys.exit(f"sigma_ratio: upper bound {bound:.4f} is above {args.limit}")


if __name__ == "__main__":
    main()
