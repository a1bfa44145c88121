#!/usr/bin/env python3
"""Receiver model fit"""

import argparse
import itertools
import json
import os
import re
import sys

import numpy as np
from scipy.optimize import least_squares, nnls

import ac
import eye
import ripple
from loop_gain import LoopError, read_wrdata, run_deck
from records import RecordError, read_table

RESPONSIVITY = 0.9
MEAN = 120e-6
LOW = 20e-6
HIGH = 220e-6
RIN = 10.0
SUPPLY_TONE = 0.01
LOOP_LINE = re.compile(r"^(xloop\s+\S+\s+\S+\s+)(vcan)(\s+.*avg_loop\s*)$", re.M)

# block probes of the full receiver on the mean photocurrent
PROBES = {
    "tia": ("xdut.tiap", "xdut.tian"),
    "ch1": ("xdut.xpost.p1", "xdut.xpost.n1"),
    "ch2": ("xdut.xpost.p2", "xdut.xpost.n2"),
    "ch3": ("xdut.pap", "xdut.pan"),
    "out": ("outp", "outn"),
}
STAGES = ("ch1", "ch2", "ch3")


class FitError(Exception):
    pass


# Responses of the model's sections

def high_pass(frequency, corner):
    s = 1j * frequency
    return s / (s + corner)


def pole_pair(frequency, gain, natural, quality):
    s = 1j * frequency / natural
    return gain / (s * s + s / quality + 1)


def single_pole(frequency, gain, pole):
    return gain / (1 + 1j * frequency / pole)


def tia(frequency, params):
    response = params["zt0"] * high_pass(frequency, params["f_low"])
    response = response * pole_pair(frequency, 1.0, params["f0_tia"], params["q_tia"])
    return response * single_pole(frequency, 1.0, params["fp_tia"])


def chain(frequency, params):
    """Differential transimpedance of the model on the mean, ohm."""
    response = tia(frequency, params)
    for index in (1, 2, 3):
        response = response * pole_pair(frequency, params[f"a{index}"], params[f"f{index}"], params[f"q{index}"])
    return response * single_pole(frequency, params["ab"], params["fb"])


# Least-squares fits

def log_residual(model, measured):
    ratio = np.log(model / measured)
    return np.concatenate([ratio.real, ratio.imag])


def magnitude_weight(measured):
    """Weights in proportion to a response's magnitude, with a mean square of one."""
    magnitude = np.abs(measured)
    scale = np.sqrt(np.mean(magnitude ** 2))
    if not np.isfinite(scale) or scale == 0:
        raise FitError("the response to weight is zero or not finite")
    return magnitude / scale


def fit_section(name, frequency, measured, shape, start, bounds, limit, report=True, weight=None):
    """Fit a section's parameters on the complex log of its response, failing on a poor or unconverged fit.

    The first parameter is a gain, fitted as a magnitude, and takes the sign of the response at the
    lowest frequency, so that an inverting block fits as one. Given a weight for each point, the
    residual and its rms are weighted.
    """
    if not np.all(np.isfinite(measured)) or np.any(measured == 0):
        raise FitError(f"{name}: the response has a zero or a point that is not a number")
    low, high = bounds
    sign = 1.0 if measured[0].real >= 0 else -1.0
    margin = (np.array(high) - np.array(low)) * 1e-9
    start = np.clip(start, np.array(low) + margin, np.array(high) - margin)
    weights = np.ones(2 * len(frequency)) if weight is None else np.concatenate([weight, weight])
    result = least_squares(lambda values: weights * log_residual(sign * shape(frequency, *values), measured),
                           start, bounds=bounds, x_scale="jac", max_nfev=2000)
    result.x[0] *= sign
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    if not result.success:
        raise FitError(f"{name}: the fit did not converge ({result.message})")
    if rms > limit:
        raise FitError(f"{name}: the fit leaves {rms:.3f} rms in log magnitude and phase, more than {limit}")
    if report:
        print(f"model_fit: {name}: {', '.join(f'{value:.4g}' for value in result.x)}, rms {rms:.4f}", file=sys.stderr)
    return result.x, rms


def corner_of(frequency, response, level_db):
    """First frequency where the magnitude falls level_db below its first point."""
    magnitude = 20 * np.log10(np.abs(response))
    below = np.nonzero(magnitude < magnitude[0] - level_db)[0]
    return frequency[below[0]] if len(below) else frequency[-1]


def block_ratios(responses):
    ratios = {"tia": responses["tia"]}
    previous = responses["tia"]
    for name in STAGES + ("out",):
        ratios[name] = responses[name] / previous
        previous = responses[name]
    return ratios


def block_models(frequency, params):
    models = {"tia": tia(frequency, params)}
    for index, name in enumerate(STAGES, 1):
        models[name] = pole_pair(frequency, params[f"a{index}"], params[f"f{index}"], params[f"q{index}"])
    models["out"] = single_pole(frequency, params["ab"], params["fb"])
    return models


def fit_signal_path(frequency, responses, f_low, bandwidth, limit, chain_weight=2.0):
    """TIA, Cherry-Hooper stages and buffer, each on its own node ratio of one AC run, then refined together.

    Each section alone fits its node ratio closely, but small errors of five sections compound
    in the chain, so a second pass fits all of them to their own ratios and to the whole chain.
    """
    params = {"f_low": f_low}
    ratios = block_ratios(responses)
    block = (frequency >= max(1e7, 10 * f_low)) & (frequency <= 1.5 * bandwidth)
    whole = (frequency >= max(1e7, 10 * f_low)) & (frequency <= 2 * bandwidth)
    if block.sum() < 20 or whole.sum() < 20:
        raise FitError("the AC run has too few points below the fit's top frequency")
    f = frequency[block]

    # TIA from the photocurrent, loop high-pass included
    ratio = ratios["tia"][block]
    shape = lambda x, gain, natural, quality, pole: tia(x, dict(zt0=gain, f_low=f_low, f0_tia=natural,
                                                                q_tia=quality, fp_tia=pole))
    start = [abs(ratio[0]), 1.5 * corner_of(f, ratio, 3), 0.7, 2 * corner_of(f, ratio, 3)]
    values, _ = fit_section("tia", f, ratio, shape, start, ([1, 1e8, 0.2, 1e8], [1e6, 3e11, 5, 1e12]), limit)
    params.update(zip(("zt0", "f0_tia", "q_tia", "fp_tia"), values))

    # stages and buffer, each over the node before it
    for index, name in enumerate(STAGES, 1):
        ratio = ratios[name][block]
        start = [abs(ratio[0]), corner_of(f, ratio, 3), 0.7]
        values, _ = fit_section(name, f, ratio, pole_pair, start, ([0.05, 1e8, 0.2], [100, 3e11, 5]), limit)
        params.update(zip((f"a{index}", f"f{index}", f"q{index}"), values))
    ratio = ratios["out"][block]
    values, _ = fit_section("buffer", f, ratio, single_pole, [abs(ratio[0]), corner_of(f, ratio, 3)],
                            ([0.05, 1e8], [100, 3e11]), limit)
    params.update(zip(("ab", "fb"), values))

    # refine every section on its own ratio and on the chain
    keys = [key for key in params if key != "f_low"]
    signs = np.sign([params[key] for key in keys])

    def residual(logs):
        trial = dict(params, **dict(zip(keys, signs * np.exp(logs))))
        models = block_models(f, trial)
        parts = [log_residual(models[name], ratios[name][block]) for name in models]
        parts.append(chain_weight * log_residual(chain(frequency[whole], trial), responses["out"][whole]))
        return np.concatenate(parts)

    result = least_squares(residual, np.log(np.abs([params[key] for key in keys])), max_nfev=4000)
    if not result.success:
        raise FitError(f"chain: the refinement did not converge ({result.message})")
    params.update(zip(keys, (float(value) for value in signs * np.exp(result.x))))
    spread = float(np.sqrt(np.mean(log_residual(chain(frequency[whole], params), responses["out"][whole]) ** 2)))
    print(f"model_fit: chain: {spread:.4f} rms in log magnitude and phase after refinement", file=sys.stderr)
    if spread > limit:
        raise FitError(f"chain: the refinement leaves {spread:.3f} rms, more than {limit}")
    return params


def fit_noise(frequency, output_density, transimpedance):
    """Input noise s1 / f + s0 + s2 f^2 whose output density best matches the transistors', point by point in ratio."""
    gain = np.abs(transimpedance) ** 2
    basis = np.column_stack([gain / frequency, gain, gain * frequency ** 2]) / output_density[:, None]

    # weight each point by its share of the integrated output noise on the log-spaced sweep
    weight = np.sqrt(output_density * frequency / np.sum(output_density * frequency))
    solution, _ = nnls(basis * weight[:, None], weight)
    if not np.any(solution > 0):
        raise FitError("the noise fit found no positive term")
    spread = basis @ solution - 1
    print(f"model_fit: noise: s1 {solution[0]:.4g} A^2, s0 {solution[1]:.4g} A^2/Hz, s2 {solution[2]:.4g} A^2/Hz^3, "
          f"density within {100 * np.max(np.abs(spread)):.1f} %", file=sys.stderr)
    return {"s1": float(solution[0]), "s0": float(solution[1]), "s2": float(solution[2])}


def lead_lags(frequency, gain, *inverse):
    """Gain times lead-lags, each given by its inverse zero and inverse pole frequencies."""
    response = gain * np.ones_like(frequency, dtype=complex)
    for inverse_zero, inverse_pole in zip(inverse[::2], inverse[1::2]):
        response = response * (1 + 1j * frequency * inverse_zero) / (1 + 1j * frequency * inverse_pole)
    return response


def lead_lag_starts(frequency, count):
    """Starting inverse zeros and poles for count lead-lags, spread over the sweep.

    Each lead-lag starts with no zero or a zero of either sign at the bottom, middle or top of the
    sweep, and with its pole at a third of the top, or two or twenty times above it.
    """
    spread = np.geomspace(frequency[0], frequency[-1], 3)
    zeros = [0.0] + [sign / value for value in spread for sign in (-1, 1)]
    poles = [3 / frequency[-1], 1 / (2 * frequency[-1]), 1 / (20 * frequency[-1])]
    pairs = [(zero, pole) for zero in zeros for pole in poles]
    for combination in itertools.combinations_with_replacement(pairs, count):
        yield [value for pair in combination for value in pair]


def fit_lead_lags(name, frequency, response, count, limit, weighted=False):
    """Signed gain and count lead-lags with signed zeros, the best of starts spread over the sweep."""
    bounds = ([1e-9] + [-1e-6, 1e-15] * count, [1e4] + [1e-6, 1e-6] * count)

    def best_of(starts, weight):
        best = None
        for start in starts:
            try:
                values, rms = fit_section(name, frequency, response, lead_lags, start, bounds, np.inf,
                                          report=False, weight=weight)
            except FitError:
                continue
            if best is None or rms < best[1]:
                best = (values, rms)
        if best is None:
            raise FitError(f"{name}: no start converged")
        return best

    # fit from every start on the plain log residual
    starts = [[abs(response[0])] + inverse for inverse in lead_lag_starts(frequency, count)]
    values, rms = best_of(starts, None)

    # refit on the weighted residual, also from the plain fit
    # The weighted residual has more local minima than the plain one, and at some corners only
    # the plain fit's basin reaches the best of them.
    if weighted:
        values, rms = best_of(starts + [[abs(values[0])] + list(values[1:])], magnitude_weight(response))

    kind = "magnitude-weighted rms" if weighted else "rms"
    if rms > limit:
        raise FitError(f"{name}: the fit leaves {rms:.3f} {kind} in log magnitude and phase, more than {limit}")
    frequencies = [1 / value if abs(value) > 1e-15 else 1e15 for value in values[1:]]
    print(f"model_fit: {name}: gain {values[0]:.4g}, zeros and poles "
          f"{', '.join(f'{value:.4g}' for value in frequencies)} Hz, {kind} {rms:.4f}", file=sys.stderr)
    return float(values[0]), [float(value) for value in frequencies]


def fit_supply(frequency, mean, low, high, excursion, limit):
    """Supply gain on the mean, and the parts that grow with the excursion and its square, from both levels."""
    params = {}
    gain, (zero_a, pole_a, zero_b, pole_b) = fit_lead_lags("supply mean", frequency, mean, 2, limit)
    params.update(ks0=gain, fz_s=zero_a, fp_s=pole_a, fz_sb=zero_b, fp_sb=pole_b)

    # weight the differences of the levels by their magnitude
    # Where the two levels' gains nearly cancel, the log of their difference swings widely, yet
    # there it adds almost nothing to the output, so those points must not set the fit.
    gain, (zero, pole) = fit_lead_lags("supply excursion", frequency, (high - low) / 2, 1, limit, weighted=True)
    params.update(k1=gain / excursion, fz_s1=zero, fp_s1=pole)
    gain, (zero_a, pole_a, zero_b, pole_b) = fit_lead_lags("supply excursion squared", frequency,
                                                           (high + low) / 2 - mean, 2, limit, weighted=True)
    params.update(k2=gain / excursion ** 2, fz_s2a=zero_a, fp_s2a=pole_a, fz_s2b=zero_b, fp_s2b=pole_b)
    return params


def fit_limit(current, vdiff, gain):
    """Output limits above and below zero whose tanh best matches the static transfer on each side."""
    linear = gain * (current - MEAN)
    limits = {}
    for name, side in (("vlim_p", linear > 0), ("vlim_n", linear < 0)):
        if side.sum() < 5:
            raise FitError(f"the static transfer has only {side.sum()} points for {name}")
        x, y = np.abs(linear[side]), np.abs(vdiff[side])
        if y.max() >= x.max():
            raise FitError(f"the static transfer shows no compression for {name}")
        grid = np.geomspace(y.max() * 0.5, x.max() * 20, 400)
        best = grid[np.argmin([np.sum((limit * np.tanh(x / limit) - y) ** 2) for limit in grid])]
        result = least_squares(lambda v: v[0] * np.tanh(x / v[0]) - y, [best], bounds=([1e-3], [100]))
        limits[name] = float(result.x[0])
        rms = float(np.sqrt(np.mean(result.fun ** 2)))
        print(f"model_fit: output limit {name} {limits[name] * 1e3:.1f} mV, static transfer within "
              f"{rms * 1e3:.1f} mV rms", file=sys.stderr)
    return limits


# Decks

def read_bench(root, name):
    path = os.path.join(root, "bench", f"{name}.sp")
    if not os.path.isfile(path):
        raise FitError(f"no {path}")
    return open(path).read()


def with_circuit(deck, circuit, root, front=()):
    """A bench deck with its rx_afe include swapped for circuit and its other includes made absolute."""
    lines = deck.splitlines()
    out = [lines[0]] + list(front)
    swapped = False
    for line in lines[1:]:
        match = re.match(r"^\s*\.include\s+(\S+)", line, re.I)
        if match and match.group(1).endswith("circuit/rx_afe.sp"):
            out.append(f".include {os.path.abspath(circuit)}")
            swapped = True
        elif match:
            out.append(f".include {os.path.abspath(os.path.join(root, 'bench', match.group(1)))}")
        else:
            out.append(line)
    if not swapped:
        raise FitError(f"{lines[0]}: the deck does not include circuit/rx_afe.sp")
    return "\n".join(out) + "\n"


def with_control(deck, first=(), last=()):
    """Control lines added at the start and the end of a deck's control section."""
    if deck.count(".control") != 1 or deck.count(".endc") != 1:
        raise FitError("a bench deck needs exactly one control section")
    deck = deck.replace(".control\n", ".control\n" + "".join(line + "\n" for line in first))
    return deck.replace(".endc", "".join(line + "\n" for line in last) + ".endc")


def held_circuit(root, workdir):
    """rx_afe with the MCAN gate held a fixed voltage below vdd, as C_I holds it within a bit."""
    text = open(os.path.join(root, "circuit", "rx_afe.sp")).read()
    if len(LOOP_LINE.findall(text)) != 1:
        raise FitError("circuit/rx_afe.sp: no single avg_loop instance driving vcan")
    text = LOOP_LINE.sub(r"\1vcan_free\3", text)
    text = text.replace(".ends rx_afe", "vhold vdd vcan dc {vhold}\n.ends rx_afe")
    path = os.path.join(workdir, "rx_afe_held.sp")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def held_deck(circuit, root, front, vhold):
    """Static transfer and supply gain at the mean and both bit levels, loop held."""
    sweep_top = 300e-6 / RESPONSIVITY
    lines = [
        "Held-loop transfer",
        *front,
        f".include {os.path.abspath(circuit)}",
        f".include {os.path.abspath(os.path.join(root, 'bench', 'photodiode.sp'))}",
        f".param vhold={vhold:.6f}",
        "xdut pd outp outn vdd 0 rx_afe",
        "xpd pd popt 0 photodiode",
        "xslp outp 0 slicer_load",
        "xsln outn 0 slicer_load",
        "vdd vdd 0 dc {vdd} ac 1",
        f"vopt popt 0 dc {MEAN / RESPONSIVITY:.6e}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        f"dc vopt 0 {sweep_top:.6e} {sweep_top / 150:.6e}",
        "let vdiff = v(outp) - v(outn)",
        "let idd = -i(vdd)",
        "wrdata held_dc.txt vdiff idd",
    ]
    for name, level in (("mean", MEAN), ("low", LOW), ("high", HIGH)):
        lines += [
            f"alter vopt = {level / RESPONSIVITY:.6e}",
            "ac dec 20 10e6 1e9",
            "let supply = v(outp) - v(outn)",
            f"wrdata held_{name}.txt supply",
        ]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def probe_lines(vdd):
    """Operating point, supply current at two supplies, and every block node of the AC run."""
    first = [
        "op",
        "let fit_vpd = v(pd)",
        "let fit_vcan = v(xdut.vcan)",
        "let fit_vcm = (v(outp) + v(outn)) / 2",
        "let fit_voff = v(outp) - v(outn)",
        "let fit_idd = -i(vdd)",
        'echo "fit_vpd = $&fit_vpd"',
        'echo "fit_vcan = $&fit_vcan"',
        'echo "fit_vcm = $&fit_vcm"',
        'echo "fit_voff = $&fit_voff"',
        'echo "fit_idd = $&fit_idd"',
        f"alter vdd = {vdd + 0.01:.6f}",
        "op",
        "let fit_idd_up = -i(vdd)",
        'echo "fit_idd_up = $&fit_idd_up"',
        f"alter vdd = {vdd:.6f}",
    ]
    last = ["set numdgt=12"]
    for name, (plus, minus) in PROBES.items():
        last += [f"let probe_{name} = v({plus}) - v({minus})"]
    last += ["wrdata probes.txt " + " ".join(f"probe_{name}" for name in PROBES)]
    return first, last


def echoed(log_text, name):
    values = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", log_text, re.M)
    if len(values) != 1:
        raise FitError(f"the log prints {name} {len(values)} times, wanted once")
    try:
        return float(values[0])
    except ValueError:
        raise FitError(f"{name} = {values[0]} is not a number") from None


def read_static(path):
    table = read_table(path, ("v-sweep", "vdiff", "idd"), "static transfer", least_rows=20)
    return table["v-sweep"] * RESPONSIVITY, table["vdiff"], table["idd"]


def fit_supply_current(current, idd):
    """Rise of the supply current with the excursion over the input range, ki1 e + ki2 e^2."""
    inside = (current >= LOW * 0.999) & (current <= HIGH * 1.001)
    if inside.sum() < 10:
        raise FitError(f"the static transfer has only {inside.sum()} points in the input range")
    excursion = current[inside] - MEAN
    rise = idd[inside] - np.interp(MEAN, current, idd)
    (first, second), *_ = np.linalg.lstsq(np.column_stack([excursion, excursion ** 2]), rise, rcond=None)
    spread = np.max(np.abs(first * excursion + second * excursion ** 2 - rise))
    print(f"model_fit: supply current: {first:.4g} A/A and {second:.4g} A/A^2 with the excursion, "
          f"within {spread * 1e6:.0f} uA", file=sys.stderr)
    return {"ki1": float(first), "ki2": float(second)}


# Model wrapper

def wrapper_text(params, corner):
    names = " ".join(f"{name}={value:.6g}" for name, value in params.items())
    return "\n".join([
        f"* rx_afe on its Verilog-A model, {corner}, fitted by measure/model_fit.py (generated, do not edit)",
        ".subckt rx_afe pd outp outn vdd vss",
        "nmodel pd outp outn vdd vss rx_afe_fit",
        f".model rx_afe_fit rx_afe_va ({names})",
        ".ends rx_afe",
    ]) + "\n"


def model_front(vdd, temp):
    # A tighter truncation tolerance than the default 7, because at fast_cold's gain the
    # model's PRBS7 transient stopped once on a step too small at an input edge.
    return [f".temp {temp:g}", f".param vdd={vdd:g}", ".option method=gear reltol=1e-4 trtol=1"]


# Comparison

def relative_error(model, transistors):
    if not np.isfinite(model) or not np.isfinite(transistors) or transistors == 0:
        raise FitError(f"cannot compare {model} with {transistors}")
    return abs(model - transistors) / abs(transistors) * 100


def ripple_estimate(frequency_zt, transimpedance, frequency, mean, low, high):
    """Input-referred ripple of the held-loop supply gains at the points that the ripple bench reads, uA."""
    table = (frequency_zt, np.abs(transimpedance))
    figures = {"mean": max(SUPPLY_TONE * abs(value) / ripple.transimpedance(point, table)
                           for point, value in zip(frequency, mean)) * 1e6}
    for name, gain in (("low", low), ("high", high)):
        for tone in ripple.TONES:
            at = np.interp(np.log(tone), np.log(frequency), np.abs(gain))
            figures[f"{name}_{tone / 1e6:g}m"] = SUPPLY_TONE * at / ripple.transimpedance(tone, table) * 1e6
    return max(figures.values()), figures


# Runs

def run(deck, stem, workdir, header, osdi=()):
    os.makedirs(workdir, exist_ok=True)
    return run_deck(deck, stem, workdir, header, stem, osdi)


def transistor_runs(root, header, netlist, workdir, vdd):
    """Probe AC, noise and held-loop runs of the transistors; the records they leave."""
    front = [f".include {os.path.abspath(header)}", f".include {os.path.abspath(netlist)}"]
    circuit = os.path.join(root, "circuit", "rx_afe.sp")
    folder = os.path.join(workdir, "transistors")

    # probe AC on the mean, with the operating point
    print("model_fit: transistors: AC with block probes", file=sys.stderr)
    first, last = probe_lines(vdd)
    deck = with_control(with_circuit(read_bench(root, "ac"), circuit, root, front), first, last)
    log = run(deck, "probe", folder, header)
    point = {name: echoed(log, f"fit_{name}") for name in ("vpd", "vcan", "vcm", "voff", "idd", "idd_up")}

    # noise
    print("model_fit: transistors: noise", file=sys.stderr)
    log = run(with_circuit(read_bench(root, "noise"), circuit, root, front), "noise", folder, header)
    point["irn"] = echoed(log, "irn")

    # held loop at the bit levels
    print(f"model_fit: transistors: loop held at vcan = {point['vcan']:.4f} V, static transfer and supply gain",
          file=sys.stderr)
    held = held_circuit(root, folder)
    run(held_deck(held, root, front, vdd - point["vcan"]), "held", folder, header)
    return folder, point


def signal_runs(root, wrapper, workdir, vdd, temp, osdi):
    """ac, noise and eye benches on the model; their figures. None of them moves the supply."""
    front = model_front(vdd, temp)
    folder = os.path.join(workdir, "model")
    figures = {}

    print("model_fit: model: ac", file=sys.stderr)
    run(with_circuit(read_bench(root, "ac"), wrapper, root, front), "ac", folder, None, osdi)
    figures.update(ac.measure(*ac.read_sweep(os.path.join(folder, "ac.txt"))))
    if "bw" not in figures or "hp_corner" not in figures:
        raise FitError("the model's AC run shows no bandwidth or no low corner")

    print("model_fit: model: noise", file=sys.stderr)
    log = run(with_circuit(read_bench(root, "noise"), wrapper, root, front), "noise", folder, None, osdi)
    figures["irn"] = echoed(log, "irn")

    print("model_fit: model: eye", file=sys.stderr)
    run(with_circuit(read_bench(root, "eye"), wrapper, root, front), "eye", folder, None, osdi)
    record = eye.read_record(os.path.join(folder, "eye.txt"))
    measured = eye.measure(record, eye.RATE, eye.START, eye.BITS, eye.LATENCY_MAX, eye.STEPS)
    figures.update(eye=measured["eye"], power=measured["power"])
    return figures


def ripple_run(root, wrapper, workdir, vdd, temp, osdi):
    """The ripple bench on the model, uA."""
    front = model_front(vdd, temp)
    folder = os.path.join(workdir, "model")
    print("model_fit: model: ripple", file=sys.stderr)
    run(with_circuit(read_bench(root, "ripple"), wrapper, root, front), "ripple", folder, None, osdi)
    return ripple.measure(folder, *ripple.WINDOW, ripple.BAND)["ripple_in"]


def fit(folder, point, vdd, limit):
    """Every model parameter but the supply gains, from the transistor records."""
    frequency, values = read_wrdata(os.path.join(folder, "probes.txt"), len(PROBES))
    responses = dict(zip(PROBES, values))
    full = ac.measure(*ac.read_sweep(os.path.join(folder, "ac.txt")))
    if "hp_corner" not in full or "bw" not in full:
        raise FitError("the transistors' AC run shows no low corner or no bandwidth")

    # signal path
    params = fit_signal_path(frequency, responses, full["hp_corner"] * 1e6, full["bw"] * 1e9, limit)

    # scale the TIA's gain so that the chain meets the transistors' at 100 MHz
    reference = ac.REFERENCE
    measured = np.interp(np.log(reference), np.log(frequency), np.abs(responses["out"]))
    params["zt0"] *= measured / abs(chain(np.array([reference]), params)[0])
    gain = params["zt0"] * params["a1"] * params["a2"] * params["a3"] * params["ab"]

    # noise, referred through the model's transimpedance so that its output noise matches
    table = read_table(os.path.join(folder, "noise_density.txt"), ("frequency", "onoise_spectrum"), "noise record")
    noise_frequency, density = table["frequency"], table["onoise_spectrum"] ** 2
    params.update(fit_noise(noise_frequency, density, chain(noise_frequency, params)))

    # output limit and supply current, loop held
    current, vdiff, idd = read_static(os.path.join(folder, "held_dc.txt"))
    offset = float(np.interp(MEAN, current, vdiff))
    params.update(fit_limit(current, vdiff - offset, gain))
    params.update(fit_supply_current(current, idd))

    # operating point and supply current
    params.update({
        "vpd0": point["vpd"] + RIN * MEAN, "rin": RIN, "voff": point["voff"], "vcm": point["vcm"],
        "vdd0": vdd, "idd0": point["idd"], "gdd": max(0.0, (point["idd_up"] - point["idd"]) / 0.01),
    })
    return params, full, (frequency, responses["out"])


def read_held_supply(folder):
    """Held-loop supply gains at the mean and both bit levels, on one sweep."""
    supply, sweep = {}, None
    for name in ("mean", "low", "high"):
        frequency, (supply[name],) = read_wrdata(os.path.join(folder, f"held_{name}.txt"), 1)
        if sweep is not None and not np.array_equal(frequency, sweep):
            raise FitError(f"held_{name}.txt is not on the sweep of held_mean.txt")
        sweep = frequency
    return sweep, supply


def write_model(target, params, record):
    """The wrapper and the parameters of one corner's model."""
    os.makedirs(target, exist_ok=True)
    wrapper = os.path.join(target, "rx_afe_model.sp")
    with open(wrapper, "w") as handle:
        handle.write(wrapper_text(params, record["corner"]))
    with open(os.path.join(target, "params.json"), "w") as handle:
        json.dump(dict(params, **record), handle, indent=1, sort_keys=True)
    return wrapper


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.4f}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="models, corner and vdd")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="the cells' netlist")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="folder for decks and results")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"), help="corner name")
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"), help="supply, V")
    parser.add_argument("--temp", type=float, default=os.environ.get("SIGNOFF_TEMP"), help="temperature, C")
    parser.add_argument("--root", default=".", help="project root")
    parser.add_argument("--osdi", default="build/rx_afe.osdi", help="compiled model")
    parser.add_argument("--params", default="build/model", help="folder for each corner's parameters")
    parser.add_argument("--limit", type=float, default=0.15, help="largest rms log residual of a fit, weighted for the supply level differences")
    args = parser.parse_args(argv)

    try:
        # check the inputs
        for label, value in (("header", args.header), ("netlist", args.netlist), ("dir", args.dir),
                             ("corner", args.corner), ("vdd", args.vdd), ("temp", args.temp)):
            if value is None:
                raise FitError(f"no {label}; set SIGNOFF_{label.upper()} or --{label}")
        for path in (args.header, args.netlist, args.osdi):
            if not os.path.isfile(path):
                raise FitError(f"no {path}")
        workdir = os.path.abspath(args.dir)
        record = {"corner": args.corner, "vdd": args.vdd, "temp": args.temp}

        # clear this corner's earlier model, in a folder named as the run's, such as typical_vdd_1.32
        target = os.path.join(args.params, os.path.basename(workdir.rstrip(os.sep)) or args.corner)
        for name in ("rx_afe_model.sp", "params.json"):
            if os.path.isfile(os.path.join(target, name)):
                os.remove(os.path.join(target, name))

        # simulate the transistors and fit all but the supply gains
        folder, point = transistor_runs(args.root, args.header, args.netlist, workdir, args.vdd)
        params, full, (frequency, transimpedance) = fit(folder, point, args.vdd, args.limit)

        # run the signal benches on the model with its supply gains at zero
        # ac, noise and eye hold the supply steady, so these figures stand whatever the supply fit does.
        signal = write_model(os.path.join(workdir, "signal"), dict(params, ks0=0.0, k1=0.0, k2=0.0), record)
        model = signal_runs(args.root, signal, workdir, args.vdd, args.temp, [args.osdi])
        report({
            "bw_error": relative_error(model["bw"], full["bw"]),
            "zt_error": relative_error(10 ** (model["zt_100m"] / 20), 10 ** (full["zt_100m"] / 20)),
            "noise_error": relative_error(model["irn"], point["irn"]),
            "bw": model["bw"],
            "bw_transistors": full["bw"],
            "zt_100m": model["zt_100m"],
            "hp_corner": model["hp_corner"],
            "irn": model["irn"],
            "eye": model["eye"],
            "power": model["power"],
        })

        # estimate the transistors' ripple from their held-loop supply gains
        supply_frequency, supply = read_held_supply(folder)
        ripple_transistors, parts = ripple_estimate(frequency, transimpedance, supply_frequency,
                                                    supply["mean"], supply["low"], supply["high"])
        print("model_fit: transistors' supply ripple with the loop held, uA: "
              + ", ".join(f"{name} {value:.3f}" for name, value in parts.items()), file=sys.stderr)
        report({"ripple_transistors": ripple_transistors})

        # fit the supply gains, then write the whole model and run the ripple bench on it
        try:
            params.update(fit_supply(supply_frequency, supply["mean"], supply["low"], supply["high"], HIGH - MEAN,
                                     args.limit))
        except FitError as error:
            raise FitError(f"{error}; no ripple figures and no model written for {args.corner}") from None
        wrapper = write_model(target, params, record)
        print(f"model_fit: wrote {wrapper}", file=sys.stderr)
        ripple_model = ripple_run(args.root, wrapper, workdir, args.vdd, args.temp, [args.osdi])
        report({
            "ripple_error": relative_error(ripple_model, ripple_transistors),
            "ripple_in": ripple_model,
        })
    except (FitError, RecordError, LoopError) as error:
        print(f"model_fit: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
