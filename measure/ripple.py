#!/usr/bin/env python3
"""Supply ripple referred to the input"""

import argparse
import os
import sys

import numpy as np

from records import RecordError, read_table

TONES = (100e6, 1e9)
WINDOW = (1.5e-9, 21.5e-9)
BAND = (10e6, 1e9)


def read_columns(path, names):
    table = read_table(path, names)
    return [table[name] for name in names]


def transimpedance(frequency, table):
    scale, magnitude = table
    if not scale[0] <= frequency <= scale[-1]:
        raise RecordError(f"{frequency:g} Hz lies outside the transimpedance sweep")
    value = np.interp(np.log(frequency), np.log(scale), magnitude)
    if value <= 0:
        raise RecordError(f"transimpedance {value:g} ohm at {frequency:g} Hz")
    return value


def tone_amplitudes(time, signal, start, stop, tones=TONES, order=3):
    """Least-squares amplitude of each tone over a drift polynomial in the window."""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 20 * (order + 2 * len(tones)):
        raise RecordError(f"only {inside.sum()} samples between {start:g} s and {stop:g} s")
    grid = np.linspace(start, stop, 4096)
    values = np.interp(grid, time, signal)
    span = (grid - start) / (stop - start) * 2 - 1
    basis = [span ** power for power in range(order + 1)]
    for tone in tones:
        basis += [np.sin(2 * np.pi * tone * grid), np.cos(2 * np.pi * tone * grid)]
    solution, *_ = np.linalg.lstsq(np.column_stack(basis), values, rcond=None)
    pairs = solution[order + 1:].reshape(-1, 2)
    return dict(zip(tones, np.hypot(pairs[:, 0], pairs[:, 1])))


def measure(folder, start, stop, band):
    table = read_columns(os.path.join(folder, "ripple_zt.txt"), ("frequency", "zt"))
    frequency, ripple = read_columns(os.path.join(folder, "ripple_ac.txt"), ("frequency", "ripple"))
    if not np.allclose(frequency, table[0]):
        raise RecordError("the ripple and transimpedance sweeps differ")
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if inside.sum() < 2:
        raise RecordError(f"the sweep does not cover {band[0]:g} to {band[1]:g} Hz")
    figures = {"ripple_ac": np.max(ripple[inside] / table[1][inside]) * 1e6}
    for level in ("low", "high"):
        time, vdiff = read_columns(os.path.join(folder, f"ripple_{level}.txt"), ("time", "vdiff"))
        for tone, amplitude in tone_amplitudes(time, vdiff, start, stop).items():
            figures[f"ripple_{level}_{tone / 1e6:g}m"] = amplitude / transimpedance(tone, table) * 1e6
    figures["ripple_in"] = max(figures.values())
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--start", type=float, default=WINDOW[0], help="fit window start, s")
    parser.add_argument("--stop", type=float, default=WINDOW[1], help="fit window end, s")
    args = parser.parse_args(argv)

    folder = args.folder or os.environ.get("SIGNOFF_DIR", ".")
    print(f"ripple: reading records in {folder}", file=sys.stderr)
    try:
        figures = measure(folder, args.start, args.stop, BAND)
    except RecordError as error:
        print(f"ripple: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
