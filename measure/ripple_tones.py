#!/usr/bin/env python3
"""Supply ripple tones at the bit levels"""

import argparse
import os
import sys

from records import RecordError
from ripple import WINDOW, read_columns, tone_amplitudes, transimpedance

TONES_MHZ = (100, 200, 300, 500, 700, 1000)
LEVELS = ("low", "high")


def measure(folder, start, stop, tones_mhz=TONES_MHZ):
    """Each tone's amplitude at each bit level, over the transimpedance on the mean, uA."""
    table = read_columns(os.path.join(folder, "ripple_zt.txt"), ("frequency", "zt"))
    figures = {}
    for level in LEVELS:
        for megahertz in tones_mhz:
            tone = megahertz * 1e6
            path = os.path.join(folder, f"ripple_{level}_{megahertz:g}m.txt")
            time, vdiff = read_columns(path, ("time", "vdiff"))
            amplitude = tone_amplitudes(time, vdiff, start, stop, tones=(tone,))[tone]
            figures[f"ripple_{level}_{megahertz:g}m"] = amplitude / transimpedance(tone, table) * 1e6
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--start", type=float, default=WINDOW[0], help="fit window start, s")
    parser.add_argument("--stop", type=float, default=WINDOW[1], help="fit window end, s")
    args = parser.parse_args(argv)

    folder = args.folder or os.environ.get("SIGNOFF_DIR", ".")
    print(f"ripple_tones: reading records in {folder}", file=sys.stderr)
    try:
        figures = measure(folder, args.start, args.stop)
    except RecordError as error:
        print(f"ripple_tones: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
