#!/usr/bin/env python3
"""Vertical eye and supply power of a PRBS transient"""

import argparse
import os
import sys

import numpy as np

from records import RecordError, read_table

COLUMNS = ("time", "vdiff", "iin", "vsupply", "isupply")

# the eye bench's record: PRBS7 at 6 Gb/s, two periods after 2 ns, 1 ns of latency searched
RATE = 6e9
START = 2e-9
BITS = 254
LATENCY_MAX = 1e-9
STEPS = 385


def read_record(path):
    return read_table(path, COLUMNS, "transient record", least_rows=10)


def input_bits(record, period, start, stop):
    """Bit centres between start and stop, and the bit that the input carries at each."""
    first = int(np.ceil(start / period - 0.5))
    last = int(np.floor(stop / period - 0.5))
    centres = (np.arange(first, last + 1) + 0.5) * period
    current = np.interp(centres, record["time"], record["iin"])
    low, high = current.min(), current.max()
    if high - low <= 0:
        raise RecordError("the input carries no data in the window")
    return centres, current > (low + high) / 2


def eye_opening(record, centres, bits, delays):
    """Opening at each delay: the lowest sampled one less the highest sampled zero."""
    if bits.all() or not bits.any():
        raise RecordError("the window holds only one bit value")
    openings = np.empty(len(delays))
    for index, delay in enumerate(delays):
        samples = np.interp(centres + delay, record["time"], record["vdiff"])
        openings[index] = samples[bits].min() - samples[~bits].max()
    return openings


def supply_power(record, start, stop):
    inside = (record["time"] >= start) & (record["time"] <= stop)
    if inside.sum() < 2:
        raise RecordError("no supply samples in the window")
    time = record["time"][inside]
    span = time[-1] - time[0]
    current = np.trapezoid(record["isupply"][inside], time) / span
    if current <= 0:
        raise RecordError(f"supply current {current:g} A is not drawn from the supply")
    return current * np.mean(record["vsupply"][inside])


def measure(record, rate, start, bits_wanted, latency_max, steps):
    period = 1 / rate
    stop = record["time"][-1] - latency_max
    centres, bits = input_bits(record, period, start, stop)
    if len(bits) < bits_wanted:
        raise RecordError(f"only {len(bits)} bits fit between {start:g} s and {stop:g} s, {bits_wanted} wanted")
    centres, bits = centres[:bits_wanted], bits[:bits_wanted]
    delays = np.linspace(0, latency_max, steps)
    openings = eye_opening(record, centres, bits, delays)
    best = int(np.argmax(openings))
    power = supply_power(record, centres[0] - period / 2, centres[-1] + period / 2 + delays[best])
    return {"eye": openings[best] * 1e3, "power": power * 1e3, "latency_ps": delays[best] * 1e12, "eye_bits": len(bits)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", nargs="?", help="wrdata file (default: eye.txt in $SIGNOFF_DIR)")
    parser.add_argument("--rate", type=float, default=RATE, help="bit rate, b/s")
    parser.add_argument("--start", type=float, default=START, help="first bit centre after this time, s")
    parser.add_argument("--bits", type=int, default=BITS, help="bits in the window")
    parser.add_argument("--latency-max", type=float, default=LATENCY_MAX, help="longest delay searched, s")
    parser.add_argument("--steps", type=int, default=STEPS, help="delays searched")
    args = parser.parse_args(argv)

    path = args.record or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "eye.txt")
    print(f"eye: reading {path}", file=sys.stderr)
    try:
        figures = measure(read_record(path), args.rate, args.start, args.bits, args.latency_max, args.steps)
    except RecordError as error:
        print(f"eye: error: {error}", file=sys.stderr)
        return 1
    print(f"eye = {figures['eye']:.3f}")
    print(f"power = {figures['power']:.4f}")
    print(f"latency_ps = {figures['latency_ps']:.1f}")
    print(f"eye_bits = {figures['eye_bits']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
