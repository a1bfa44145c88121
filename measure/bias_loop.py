#!/usr/bin/env python3
"""Phase margins of the bias block's loops"""

import argparse
import math
import os
import re
import sys
import tempfile
from dataclasses import dataclass

import loop_gain
from loop_gain import LoopError

MIN_GAIN_DB = 6.0
SIGN_FLOOR_DB = -150.0
STEPS = 16
MIN_RANGE = 0.02
REST_BIAS = 0.05
OFF_RATIO = 0.99


@dataclass(frozen=True)
class BiasLoop:
    """One loop of the bias block, its break, the break that holds the other loop, and how to move it.

    direction is the sign of the change of the figure named by state for a rising DC current into
    the driving side of the break, and target is where a loop that sits at a limit is moved to.
    error is the amplifier's input at the operating point, and limits names the limit that a loop
    without gain sits at for a negative and for a positive error.
    """
    name: str
    net: str
    terminal: str
    state: str
    direction: int
    target: float
    span: tuple
    tolerance: float
    error: str
    limits: tuple
    sign_floor_db: float = SIGN_FLOOR_DB

    def text(self, other=None):
        form = f"{self.name}=xbias:{self.net}:{self.terminal}"
        if other is not None:
            form = f"{self.name}_alone=xbias:{self.net}:{self.terminal}@{other.net}:{other.terminal}"
        return form


# A sense node above the reference means too much replica current, so the wells fall as the
# current into it rises. The shunt loop is broken at the level stage's gate, where current into u
# offsets the shunt amplifier and pulls vtune down, so the replica's resistance rises against its
# shunt-off value. A loop held at a rail, the shunts off or both wells at zero bias, has only the
# leakage of its off devices left (-135 dB at fast_cold for the wells), whose sign tells nothing, so
# such a loop is always moved and the sweep judges its sign.
WELL = BiasLoop("well", "sense", "xmb.1", "forward", -1, 0.25, (-300e-6, 300e-6), 0.02, "well_error",
                ("junction", "rail"), sign_floor_db=-40.0)
SHUNT = BiasLoop("shunt", "u", "xmlev.1", "tuned", 1, 0.9, (-2e-6, 2e-6), 0.01, "shunt_error",
                 ("sink", "top"), sign_floor_db=-40.0)
LOOPS = (WELL, SHUNT)

# The shunt target current comes from a local regulator that forces the reference across rhigh. It
# has no limit to rest at, so it must regulate at every corner, and it is measured where it sits.
TARGET = "target=xbias:va:xmvx.1"

LIMITS = {
    "junction": "its junction limit, both wells forward and the amplifier asking for more",
    "rail": "zero bias, both wells at their rails and the amplifier asking for less",
    "sink": "the level stage's sink limit, the amplifier asking for less shunt",
    "top": "the top of vtune, the level stage cut off and the amplifier asking for more shunt",
}

OPERATING_POINT = """.control
op
let forward_n = v(xdut.vbn)
let forward_p = v(vdd) - v(xdut.vbp)
let vtune = v(xdut.vtune)
let supply = v(vdd)
let drop = v(xdut.xbias.ra) - v(xdut.xbias.rb)
let replica = abs(@n.xdut.xbias.xmtp1.nsg13_lv_pmos[ids]) + abs(@n.xdut.xbias.xmtp2.nsg13_lv_pmos[ids])
let replica = replica + abs(@n.xdut.xbias.xmtp3.nsg13_lv_pmos[ids]) + abs(@n.xdut.xbias.xmtp4.nsg13_lv_pmos[ids])
echo "forward_n = $&forward_n"
echo "forward_p = $&forward_p"
echo "vtune = $&vtune"
echo "supply = $&supply"
echo "drop = $&drop"
let well_error = v(xdut.xbias.sense) - v(xdut.xbias.ref)
let shunt_error = v(xdut.xbias.ra) - v(xdut.xbias.tr)
echo "replica = $&replica"
echo "well_error = $&well_error"
echo "shunt_error = $&shunt_error"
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


def find_injection(state_of, target, span, direction=1, steps=STEPS, tolerance=0.02):
    """Current into the driving side of a break that settles the loop's state at target, by bisection.

    state_of must move with direction times the current, as it does for a loop of the right sign.
    """
    if direction not in (1, -1):
        raise ValueError(f"direction must be 1 or -1, not {direction}")
    low, high = span
    state_low, state_high = state_of(low), state_of(high)
    if direction * (state_high - state_low) < 0:
        trend = "falls" if state_high < state_low else "rises"
        raise WrongSign(f"the loop's state {trend} from {state_low:.3f} to {state_high:.3f} as the current into "
                        f"the break rises from {low * 1e6:g} to {high * 1e6:g} uA")
    if not min(state_low, state_high) < target < max(state_low, state_high):
        raise LoopError(f"the loop's state runs from {state_low:.3f} to {state_high:.3f} over "
                        f"{low * 1e6:g} to {high * 1e6:g} uA, which does not bracket {target:g}")
    for _ in range(steps):
        middle = (low + high) / 2
        state = state_of(middle)
        if abs(state - target) <= tolerance:
            return middle, state
        if direction * (state - target) < 0:
            low = middle
        else:
            high = middle
    raise LoopError(f"no current within {steps} steps gives {target:g}")


def regulating(name, entry, gain):
    """A loop that must regulate where it sits: its entry, or LoopError where it sits at a limit.

    A loop of the wrong sign keeps its margin (-180 degrees without a crossover), so that it fails
    its limit as a figure.
    """
    if at_limit(entry, gain) or (gain[0].real > 0 and entry["fc"] is None):
        raise LoopError(f"{name}: {entry['gain_db']:.1f} dB at the lowest frequency, so the regulator sits at a "
                        f"limit and its margin can't be shown")
    return entry


def limit_of(spec, error):
    """The limit that a loop without gain sits at, from the sign of its amplifier's input."""
    if not math.isfinite(error) or error == 0:
        raise LoopError(f"{spec.name}: the amplifier's input reads {error}, so the loop's limit can't be told")
    return spec.limits[0] if error < 0 else spec.limits[1]


def stuck_wells(states, rest=REST_BIAS):
    """Wells that stay forward of rest with the well amplifier steered off, as text."""
    names = (("forward_n", "p-well"), ("forward_p", "n-well"))
    return [f"the {well} stays {states[key]:.3f} V forward" for key, well in names if states[key] > rest]


def shunt_rest(ratio):
    """Text for where the shunts rest at the sink limit, from the replica against its shunt-off value."""
    if not 0 < ratio <= 1 + MIN_RANGE:
        raise LoopError(f"the replica reads {ratio:.3f} of its shunt-off resistance at the rest")
    if ratio >= OFF_RATIO:
        return "the shunts rest off"
    return f"the shunts rest partly on, the replica at {ratio:.3f} of its shunt-off resistance"


def report_state(spec, regulates, limit=None):
    print(f"{spec.name}_regulates = {int(regulates)}")
    for name in spec.limits:
        print(f"{spec.name}_at_{name} = {int(limit == name)}", flush=True)


def shunt_target(top, floor):
    """Replica ratio to move the shunt loop to, or None where the shunts can't move the replica.

    top is the replica's resistance against its shunt-off value with vtune at vdd.
    The loop is moved half way to it, and never deeper than floor.
    """
    if not 0 < top <= 1 + MIN_RANGE:
        raise LoopError(f"the replica reads {top:.3f} of its shunt-off resistance at the top of vtune")
    if top > 1 - MIN_RANGE:
        return None
    return max(floor, (1 + top) / 2)


def resistance(states):
    """Replica resistance from its drop and its current."""
    if states["replica"] <= 0:
        raise LoopError(f"the replica resistor carries {states['replica'] * 1e6:.3f} uA, so its resistance "
                        f"can't be read")
    return states["drop"] / states["replica"]


def read_figure(text, name):
    found = re.findall(rf"^{name} = (\S+)$", text, re.M)
    if not found:
        raise LoopError(f"the run printed no {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise LoopError(f"the run printed {name} = {found[-1]}, not a number") from None


def worst(figures):
    """Lowest margin of all the measured entries, with the entry that set it."""
    if not figures:
        raise LoopError("no loop was measured")
    name = min(figures, key=lambda key: figures[key]["pm"])
    return name, figures[name]["pm"]


def report(key, entry):
    if entry["fc"] is None:
        sign = "wrong sign" if entry["pm"] < 0 else "right sign"
        print(f"bias_loop: {key}: {sign}, {entry['gain_db']:.1f} dB at 1 Hz and below unity gain throughout, "
              f"margin set to {entry['pm']:.0f} deg", file=sys.stderr)
    else:
        print(f"bias_loop: {key}: {entry['gain_db']:.1f} dB at 1 Hz, crossover {entry['fc']:.4g} Hz, "
              f"margin {entry['pm']:.1f} deg", file=sys.stderr)
        print(f"crossover_{key}_khz = {entry['fc'] / 1e3:.4g}")
    print(f"moved_{key}_ua = {entry['moved'] * 1e6:.3f}")
    print(f"gain_{key}_db = {entry['gain_db']:.2f}")
    print(f"pm_{key} = {entry['pm']:.2f}", flush=True)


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
        fixture = loop_gain.fixture_lines(loop_gain.MEAN_PHOTOCURRENT)
        sweep = (args.points, 1.0, 1e9)

        # bias block current on its own wells
        block = BLOCK_ALONE.format(header=header, netlist=os.path.abspath(args.netlist))
        text = loop_gain.run_deck(block, "block", workdir, header)
        print(f"bias_current_ua = {read_figure(text, 'bias_current_ua'):.2f}")

        def states_at(spec, inject, off=None):
            loop = loop_gain.parse_loop(spec.text())
            deck = loop_gain.build_deck(loop, netlist_text, fixture, header, sweep, inject)
            deck = deck[:deck.index(".control")] + OPERATING_POINT
            text = loop_gain.run_deck(deck, f"operating_point_{spec.name}", workdir, header)
            states = {name: read_figure(text, name) for name in
                      ("forward_n", "forward_p", "vtune", "supply", "drop", "replica", "well_error", "shunt_error")}
            states["forward"] = max(states["forward_n"], states["forward_p"])
            if off is not None:
                states["tuned"] = resistance(states) / off
            print(f"bias_loop: {spec.name}: {inject * 1e6:+.3f} uA into {spec.net} gives forward biases of "
                  f"{states['forward_n']:.3f} V (p-well) and {states['forward_p']:.3f} V (n-well) and vtune "
                  f"{states['vtune']:.3f} V" + (f", replica at {states['tuned']:.3f} of its shunt-off resistance"
                                                if off is not None else ""), file=sys.stderr)
            return states

        def gain_at(text_form, inject):
            loop = loop_gain.parse_loop(text_form)
            deck = loop_gain.build_deck(loop, netlist_text, fixture, header, sweep, inject)
            frequency, gain = loop_gain.run_ngspice(deck, loop, workdir, header)
            return frequency, gain, loop_gain.margins(frequency, gain)

        # operating point as the corner leaves it
        plain = states_at(WELL, 0.0)
        for name in ("forward_n", "forward_p", "vtune"):
            print(f"{name} = {plain[name]:.4f}")

        # steer the well amplifier off, where both wells must return to their rails
        rest = states_at(WELL, WELL.span[1])
        print(f"rest_forward_n = {rest['forward_n']:.4f}")
        print(f"rest_forward_p = {rest['forward_p']:.4f}")
        stuck = stuck_wells(rest)
        if stuck:
            raise LoopError(f"with the well amplifier steered off {' and '.join(stuck)}, so the well loop "
                            f"does not hold both wells")

        figures = {}
        for spec in LOOPS:
            other = SHUNT if spec is WELL else WELL

            # loop with the other one closed, as the corner leaves it
            frequency, gain, entry = gain_at(spec.text(), 0.0)

            # move the reference where the loop sits at a limit, since it has no loop gain there
            moved = 0.0
            if not at_limit(entry, gain, floor_db=spec.sign_floor_db):
                right = gain[0].real > 0
                print(f"bias_loop: {spec.name} loop " + ("regulates at this corner" if right else
                      "has the wrong sign at this corner"), file=sys.stderr)
                report_state(spec, right)
            else:
                limit = limit_of(spec, plain[spec.error])
                print(f"bias_loop: {spec.name} loop sits at {LIMITS[limit]} ({entry['gain_db']:.1f} dB at "
                      f"{frequency[0]:g} Hz, below {MIN_GAIN_DB:g} dB, amplifier input {plain[spec.error] * 1e3:+.1f} "
                      f"mV), so the bench moves its reference to bring {spec.state} into its range", file=sys.stderr)
                report_state(spec, False, limit)
                off, target = None, spec.target
                if spec is SHUNT:
                    # read the shunt-off resistance at the highest current into u, which pulls vtune to vss
                    off = resistance(states_at(spec, spec.span[1]))
                    print(f"bias_loop: shunt: replica resistance {off:.1f} ohm with the shunts off", file=sys.stderr)
                    if limit == "sink":
                        ratio = resistance(plain) / off
                        print(f"shunt_rest_ratio = {ratio:.4f}")
                        print(f"bias_loop: shunt: at the sink limit {shunt_rest(ratio)}", file=sys.stderr)

                    # read the replica at the lowest current, which cuts the level stage off and leaves vtune at vdd
                    target = shunt_target(states_at(spec, spec.span[0], off)["tuned"], spec.target)
                    if target is None:
                        print(f"bias_loop: shunt: the shunts move the replica by less than {MIN_RANGE:.0%} with vtune "
                              f"at vdd, so only the well loop acts at this corner and the shunt loop has no margin "
                              f"to measure", file=sys.stderr)
                        print("shunt_range = 0")
                        continue
                try:
                    moved, state = find_injection(lambda inject: states_at(spec, inject, off)[spec.state],
                                                  target, spec.span, spec.direction, tolerance=spec.tolerance)
                except WrongSign as error:
                    print(f"bias_loop: {spec.name}: {error}, so the loop has the wrong sign; margins set to "
                          f"-180 deg", file=sys.stderr)
                    for key in (spec.name, f"{spec.name}_alone"):
                        figures[key] = {"pm": -180.0, "fc": None, "gain_db": entry["gain_db"], "moved": 0.0}
                        report(key, figures[key])
                    continue
                frequency, gain, entry = gain_at(spec.text(), moved)
                print(f"bias_loop: {spec.name}: reference moved by {moved * 1e6:+.3f} uA into {spec.net}, where "
                      f"{spec.state} settles at {state:.3f}; the margins below are measured there", file=sys.stderr)
                if spec is WELL:
                    there = states_at(spec, moved)
                    print(f"moved_forward_n = {there['forward_n']:.4f}")
                    print(f"moved_forward_p = {there['forward_p']:.4f}")
                if at_limit(entry, gain, floor_db=spec.sign_floor_db) or entry["fc"] is None:
                    raise LoopError(f"{spec.name}: the moved loop has {entry['gain_db']:.1f} dB at {frequency[0]:g} "
                                    f"Hz, so its margin can't be shown")
            entry["moved"] = moved
            figures[spec.name] = entry
            report(spec.name, entry)

            # loop alone, the other one held open at AC on the same operating point
            frequency, gain, alone = gain_at(spec.text(other), moved)
            alone["moved"] = moved
            figures[f"{spec.name}_alone"] = alone
            report(f"{spec.name}_alone", alone)

        # local regulator of the shunt target current, as the corner leaves it
        frequency, gain, entry = gain_at(TARGET, 0.0)
        entry = regulating("target", entry, gain)
        entry["moved"] = 0.0
        figures["target"] = entry
        report("target", entry)

        # report the worst
        name, margin = worst(figures)
        print(f"bias_loop: worst margin is {name}", file=sys.stderr)
        print(f"phase_margin = {margin:.2f}")
    except LoopError as error:
        print(f"bias_loop: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
