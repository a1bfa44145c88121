#!/usr/bin/env python3
"""Phase margin of the body-bias loop"""

import argparse
import os
import re
import sys
import tempfile

import loop_gain
from loop_gain import LoopError

BREAK = "bias=xbias:sense:xma.1"
TARGET_FORWARD = 0.25
TOLERANCE = 0.02
INJECT_RANGE = (-100e-6, 100e-6)
STEPS = 16
MIN_GAIN_DB = 6.0
SIGN_FLOOR_DB = -150.0

OPERATING_POINT = """.control
op
let forward_n = v(xdut.vbn)
let forward_p = v(vdd) - v(xdut.vbp)
echo "forward_n = $&forward_n"
echo "forward_p = $&forward_p"
.endc
.end
"""

BLOCK_ALONE = """body_bias alone
.include {header}
.include {netlist}
xbias vtune vbp vbn vdd 0 body_bias
vdd vdd 0 {{vdd}}
.control
op
let current = -i(vdd) * 1e6
echo "bias_current_ua = $&current"
.endc
.end
"""


class WrongSign(LoopError):
    pass


def at_limit(entry, gain, minimum_db=MIN_GAIN_DB, floor_db=SIGN_FLOOR_DB):
    """Whether a loop of the right sign sits at or against one of its limits.

    Such a loop has too little gain to halve an error at the lowest frequency. Where that gain
    lies just above unity, the crossover that it gives belongs to the limit and not to the loop.
    Below floor_db the sign of the gain is rounding noise, so the loop is moved and the sweep of
    find_injection judges its sign instead.
    """
    if entry["gain_db"] < floor_db:
        return True
    if gain[0].real <= 0:
        return False
    return bool(entry["gain_db"] < minimum_db)


def find_injection(forward_of, target=TARGET_FORWARD, span=INJECT_RANGE, steps=STEPS, tolerance=TOLERANCE):
    """Current into the sense node that settles the forward bias at target, by bisection.

    forward_of must rise with the current, as it does for a loop of the right sign.
    """
    low, high = span
    forward_low, forward_high = forward_of(low), forward_of(high)
    if forward_high < forward_low:
        raise WrongSign(f"forward bias falls from {forward_low:.3f} to {forward_high:.3f} V as the current into "
                        f"the sense node rises from {low * 1e6:g} to {high * 1e6:g} uA")
    if not forward_low < target < forward_high:
        raise LoopError(f"forward bias runs from {forward_low:.3f} to {forward_high:.3f} V over "
                        f"{low * 1e6:g} to {high * 1e6:g} uA, which does not bracket {target:g} V")
    for _ in range(steps):
        middle = (low + high) / 2
        forward = forward_of(middle)
        if abs(forward - target) <= tolerance:
            return middle, forward
        if forward < target:
            low = middle
        else:
            high = middle
    raise LoopError(f"no current within {steps} steps gives {target:g} V")


def read_figure(text, name):
    found = re.findall(rf"^{name} = (\S+)$", text, re.M)
    if not found:
        raise LoopError(f"the run printed no {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise LoopError(f"the run printed {name} = {found[-1]}, not a number") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="models, corner and vdd")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="the cells' netlist")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="folder for decks and results")
    parser.add_argument("--root", default=".", help="project root")
    parser.add_argument("--points", type=int, default=40, help="points a decade")
    args = parser.parse_args(argv)

    try:
        # read the netlists
        netlist_text = loop_gain.read_netlists(args.header, args.netlist, args.root)
        header = os.path.abspath(args.header)
        workdir = args.dir or tempfile.mkdtemp(prefix="bias_loop_")
        os.makedirs(workdir, exist_ok=True)
        loop = loop_gain.parse_loop(BREAK)
        fixture = loop_gain.fixture_lines(loop_gain.MEAN_PHOTOCURRENT)
        sweep = (args.points, 1.0, 1e9)

        # bias block current on its own wells
        block = BLOCK_ALONE.format(header=header, netlist=os.path.abspath(args.netlist))
        text = loop_gain.run_deck(block, "block", workdir, header)
        print(f"bias_current_ua = {read_figure(text, 'bias_current_ua'):.2f}")

        def forward_at(inject):
            deck = loop_gain.build_deck(loop, netlist_text, fixture, header, sweep, inject)
            deck = deck[:deck.index(".control")] + OPERATING_POINT
            text = loop_gain.run_deck(deck, "operating_point", workdir, header)
            forward_n, forward_p = read_figure(text, "forward_n"), read_figure(text, "forward_p")
            print(f"bias_loop: {inject * 1e6:+.3f} uA into the sense node gives forward biases of "
                  f"{forward_n:.3f} V (p-well) and {forward_p:.3f} V (n-well)", file=sys.stderr)
            return forward_n, forward_p

        def gain_at(inject):
            deck = loop_gain.build_deck(loop, netlist_text, fixture, header, sweep, inject)
            return loop_gain.run_ngspice(deck, loop, workdir, header)

        # loop as the corner leaves it
        forward_n, forward_p = forward_at(0.0)
        print(f"forward_n = {forward_n:.4f}")
        print(f"forward_p = {forward_p:.4f}")
        frequency, gain = gain_at(0.0)
        entry = loop_gain.margins(frequency, gain)

        # move the reference where the loop sits at a limit, since it has no loop gain there
        moved = 0.0
        if at_limit(entry, gain):
            print(f"bias_loop: the loop sits at a limit at this corner ({entry['gain_db']:.1f} dB at "
                  f"{frequency[0]:g} Hz, below {MIN_GAIN_DB:g} dB), so the bench moves its reference",
                  file=sys.stderr)
            try:
                moved, forward = find_injection(lambda inject: forward_at(inject)[0])
            except WrongSign as error:
                print(f"bias_loop: {error}, so the loop has the wrong sign; margin set to -180 deg", file=sys.stderr)
                print(f"gain_db = {entry['gain_db']:.2f}")
                print("phase_margin = -180.00")
                return 0
            frequency, gain = gain_at(moved)
            entry = loop_gain.margins(frequency, gain)
            print(f"bias_loop: reference moved by {moved * 1e6:+.3f} uA into the sense node, where the loop "
                  f"settles at {forward:.3f} V of forward bias; the margin below is measured there", file=sys.stderr)
            if at_limit(entry, gain) or entry["fc"] is None:
                raise LoopError(f"the moved loop has {entry['gain_db']:.1f} dB at {frequency[0]:g} Hz, so its "
                                f"margin can't be shown")

        # report
        if entry["fc"] is None:
            print(f"bias_loop: {entry['gain_db']:.1f} dB at {frequency[0]:g} Hz, wrong sign and below unity gain, "
                  f"margin set to {entry['pm']:.0f} deg", file=sys.stderr)
        else:
            print(f"bias_loop: {entry['gain_db']:.1f} dB at {frequency[0]:g} Hz, crossover {entry['fc']:.4g} Hz, "
                  f"margin {entry['pm']:.1f} deg", file=sys.stderr)
            print(f"crossover_khz = {entry['fc'] / 1e3:.4g}")
        print(f"moved_ua = {moved * 1e6:.3f}")
        print(f"gain_db = {entry['gain_db']:.2f}")
        print(f"phase_margin = {entry['pm']:.2f}")
    except LoopError as error:
        print(f"bias_loop: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
