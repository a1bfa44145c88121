#!/usr/bin/env python3
"""Transimpedance figures from an AC sweep"""

import argparse
import os
import sys

import numpy as np

from records import RecordError, read_table

REFERENCE = 100e6


def read_sweep(path):
    table = read_table(path, ("frequency", "zt"), "AC record", least_rows=10)
    frequency, magnitude = table["frequency"], table["zt"]
    if np.any(magnitude <= 0):
        raise RecordError(f"{path}: a magnitude is not positive")
    return frequency, 20 * np.log10(magnitude)


def crossing(frequency, level, target, upward):
    """Log-interpolated frequency where the level first passes the target, walking up or down from the start."""
    order = slice(None) if upward else slice(None, None, -1)
    frequency, level = frequency[order], level[order]
    below = np.nonzero(level < target)[0]
    if len(below) == 0:
        return None
    index = below[0]
    if index == 0:
        raise RecordError("the response is already 3 dB down at the reference")
    share = (level[index - 1] - target) / (level[index - 1] - level[index])
    return float(np.exp(np.log(frequency[index - 1]) + share * (np.log(frequency[index]) - np.log(frequency[index - 1]))))


def reference_level(frequency, level):
    """Level at 100 MHz, log-interpolated."""
    if not frequency[0] < REFERENCE < frequency[-1]:
        raise RecordError("the sweep does not span 100 MHz")
    return float(np.interp(np.log(REFERENCE), np.log(frequency), level))


def measure(frequency, level):
    reference = reference_level(frequency, level)
    above = frequency >= REFERENCE
    # peaking over the whole sweep, so that a rise of the cancellation loop below 100 MHz counts
    figures = {"zt_100m": reference, "peaking": max(0.0, float(level.max()) - reference)}
    high = crossing(frequency[above], level[above], reference - 3, upward=True)
    low = crossing(frequency[~above], level[~above], reference - 3, upward=False)
    if high is not None:
        figures["bw"] = high / 1e9
    if low is not None:
        figures["hp_corner"] = low / 1e6
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", nargs="?", help="wrdata file (default: ac.txt in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    path = args.record or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "ac.txt")
    print(f"ac: reading {path}", file=sys.stderr)
    try:
        figures = measure(*read_sweep(path))
    except RecordError as error:
        print(f"ac: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    for name, where in (("bw", "above"), ("hp_corner", "below")):
        if name not in figures:
            print(f"ac: the response never falls 3 dB {where} 100 MHz in the sweep, so {name} is not reported", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
