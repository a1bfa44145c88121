#!/usr/bin/env python3
"""Datasheet plots from the typical-corner bench runs"""

import argparse
import sys
from pathlib import Path

import numpy as np

import ac
import eye


def plot_ac(record, path, caption):
    import matplotlib.pyplot as plt

    frequency, level = ac.read_sweep(record)
    figures = ac.measure(frequency, level)
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=80)
    axis.semilogx(frequency, level)
    axis.axhline(figures["zt_100m"] - 3, color="grey", linestyle=":", linewidth=1)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("differential Z_T (dBohm)")
    axis.set_ylim(figures["zt_100m"] - 40, figures["zt_100m"] + 10)
    axis.grid(True, which="both", alpha=0.3)
    axis.set_title(caption, fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


def plot_eye(record_path, path, caption, rate=6e9, start=2e-9):
    import matplotlib.pyplot as plt

    record = eye.read_record(record_path)
    figures = eye.measure(record, rate, start, 254, 1e-9, 385)
    period = 1 / rate
    centre = (np.ceil(start / period - 0.5) + 0.5) * period + figures["latency_ps"] * 1e-12
    inside = record["time"] >= centre - period
    time, vdiff = record["time"][inside], record["vdiff"][inside] * 1e3
    phase = ((time - centre) / period + 1) % 2 - 1
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=80)
    breaks = np.nonzero(np.diff(phase) < 0)[0] + 1
    for piece_time, piece_value in zip(np.split(phase, breaks), np.split(vdiff, breaks)):
        axis.plot(piece_time * period * 1e12, piece_value, color="tab:blue", linewidth=0.5, alpha=0.5)
    axis.axvline(0, color="grey", linestyle=":", linewidth=1)
    axis.set_xlabel("time from the sampling phase (ps)")
    axis.set_ylabel("outp - outn (mV)")
    axis.set_title(f"{caption}, eye {figures['eye']:.0f} mV", fontsize=8)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", required=True, help="spec folder of a signoff sim run of the ac and eye benches")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    spec, out = Path(args.spec), Path(args.out)
    sources = {"ac": spec / "ac/typical/ac.txt", "eye": spec / "eye/typical/eye.txt"}
    for name, source in sources.items():
        if not source.is_file():
            print(f"plots: error: no record at {source}; run make typical first", file=sys.stderr)
            return 1
    print("plots: writing doc/ac.png and doc/eye.png", file=sys.stderr)
    plot_ac(sources["ac"], out / "ac.png", "Transimpedance, typical, drawn cells extracted (signoff sim, make plots)")
    plot_eye(sources["eye"], out / "eye.png", "PRBS7, 6 Gb/s, typical, drawn cells extracted (signoff sim)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
