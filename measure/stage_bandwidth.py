#!/usr/bin/env python3
"""Own bandwidth and gain of each stage from a probed AC sweep"""

import argparse
import os
import sys

import numpy as np

from ac import REFERENCE, crossing, reference_level
from records import RecordError, read_table

STAGES = ("tia", "ch1", "ch2", "ch3", "buffer")


def read_stages(path):
    table = read_table(path, ("frequency",) + STAGES, "stage record", least_rows=10)
    for name in STAGES:
        if np.any(table[name] <= 0):
            raise RecordError(f"{path}: a magnitude of {name} is not positive")
    return table


def own_figures(frequency, level):
    """Gain at 100 MHz and the -3 dB point above it of one response in dB."""
    reference = reference_level(frequency, level)
    above = frequency >= REFERENCE
    high = crossing(frequency[above], level[above], reference - 3, upward=True)
    if high is None:
        raise RecordError("a response never falls 3 dB above 100 MHz in the sweep")
    return reference, high / 1e9


def measure(table):
    frequency = table["frequency"]
    figures = {}

    # Divide each stage's output by the one before, so that each figure is the stage's own.
    previous = np.zeros_like(frequency)
    for name in STAGES:
        level = 20 * np.log10(table[name])
        gain, bandwidth = own_figures(frequency, level - previous)
        figures[f"gain_{name}"] = gain
        figures[f"bw_{name}"] = bandwidth
        previous = level

    zt, bandwidth = own_figures(frequency, previous)
    figures["zt_100m"] = zt
    figures["bw"] = bandwidth
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", nargs="?", help="wrdata file (default: stage.txt in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    path = args.record or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "stage.txt")
    print(f"stage_bandwidth: reading {path}", file=sys.stderr)
    try:
        figures = measure(read_stages(path))
    except RecordError as error:
        print(f"stage_bandwidth: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
