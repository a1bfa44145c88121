#!/usr/bin/env python3
"""Long records on the receiver's Verilog-A model"""

import argparse
import json
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from numpy.lib.stride_tricks import sliding_window_view
from scipy import optimize, special

import eye
from loop_gain import LoopError, run_deck
from records import RecordError, read_table

ROOT = Path(__file__).resolve().parents[1]
RESPONSIVITY = 0.9
Q_TARGET = 7.03
LOG_BER_TARGET = -12.0
EYE_LIMIT = 0.110
NOISE_BAND = (1e6, 50e9)
WINDOW_BITS = 64
RUN_TIMEOUT = 3600
BATHTUB_STEPS = 129
MODEL_NAME = "Verilog-A model rx_afe_va"

EYE_METHOD = (
    "The eye is the lowest sampled one less the highest sampled zero over every bit of one PRBS15 period, "
    "at the sampling phase that opens it most (measure/eye.py), which is also the opening at the best threshold.",
    "Sigma is the rms of the differential output noise from .noise on the model, 1 MHz to 50 GHz, "
    "at the mean photocurrent. The photocurrent's own shot noise is not in the bench.",
    "The bathtub is the BER over every bit of the period at each sampling phase, each bit Gaussian with that "
    "sigma about its noiseless sample, at the threshold that gives the lowest BER at that phase.",
    "Sensitivity is the OMA for Q = 7.03 (BER 1e-12). Noise only it is 2 Q sigma / Z_T(100 MHz) / 0.9 A/W. "
    "With inter-symbol interference it is 2 Q sigma over the eye gain, which is the eye of a small PRBS15 "
    "where the model is linear divided by its photocurrent step, over 0.9 A/W.",
    "Sigma is taken at the mean, where the output limiter is steepest, so it is pessimistic for a compressed eye.",
)
RUNS_METHOD = (
    "Baseline wander is the drift of the sampled level over a run of equal bits inserted in PRBS15, "
    "from the run's eighth bit to its last but one, which the bits around the run do not reach. "
    "It is positive towards the threshold, and its share is of the eye of the lead-in PRBS.",
    f"Loss of light holds the input at the dark level, then PRBS15 returns. A {WINDOW_BITS}-bit window's eye is "
    "taken about the slicer's threshold at zero, as twice the smaller of the lowest one's and the highest "
    "zero's distance from zero, at the sampling phase of the settled end of the record. A time is when the "
    "window's first bit arrives, counted from the return of the light, after which every window meets the level.",
    "The steady eye is the same opening over the last quarter of the record.",
    "The model's cancellation loop integrates its own limited output into the current that it takes from the "
    "input, so on small signals it is a first-order high-pass on the mean input current and it slows down when "
    "the output limits. It lacks the loop's other large-signal limits (the PMOS sink can only sink, the "
    "integrator can rail), so the loss-of-light recovery is the model's estimate.",
)

EYE_FIGURES = (
    ("eye", "mV", 1e3, ".1f"),
    ("latency", "ps", 1e12, ".1f"),
    ("sigma_out", "mV", 1e3, ".3f"),
    ("zt_100m", "ohm", 1, ".0f"),
    ("sigma_in", "uA", 1e6, ".3f"),
    ("q_eye", "", 1, ".1f"),
    ("log10_ber_best", "", 1, ".1f"),
    ("bathtub_width", "ps", 1e12, ".1f"),
    ("oma_noise", "uW", 1e6, ".2f"),
    ("oma_noise_dbm", "dBm", 1, ".2f"),
    ("eye_small", "mV", 1e3, ".2f"),
    ("small_step", "uA", 1e6, ".1f"),
    ("eye_gain", "ohm", 1, ".0f"),
    ("oma_isi", "uW", 1e6, ".2f"),
    ("oma_isi_dbm", "dBm", 1, ".2f"),
)
RUNS_FIGURES = (
    ("eye_lead", "mV", 1e3, ".1f"),
    ("latency_runs", "ps", 1e12, ".1f"),
    ("drift_ones_100", "mV", 1e3, ".2f"),
    ("drift_ones_100_share", "%", 100, ".2f"),
    ("drift_zeros_100", "mV", 1e3, ".2f"),
    ("drift_zeros_100_share", "%", 100, ".2f"),
    ("drift_ones_1000", "mV", 1e3, ".2f"),
    ("drift_ones_1000_share", "%", 100, ".2f"),
    ("drift_zeros_1000", "mV", 1e3, ".2f"),
    ("drift_zeros_1000_share", "%", 100, ".2f"),
    ("dark_level", "mV", 1e3, ".1f"),
    ("latency", "ps", 1e12, ".1f"),
    ("steady_eye", "mV", 1e3, ".1f"),
    ("reopen_110mv", "us", 1e6, ".3f"),
    ("settle_10pct", "us", 1e6, ".3f"),
    ("reopen_110mv_free_threshold", "us", 1e6, ".3f"),
    ("record_after_light", "us", 1e6, ".1f"),
)

TRAN_DECK = """{title}
.include {wrapper}
.include {photodiode}
.include {stimulus}
.temp {temp}
.options method=gear reltol=1e-4 interp

xdut pd outp outn vdd 0 rx_afe
xpd pd popt 0 photodiode
xslp outp 0 slicer_load
xsln outn 0 slicer_load
vdd vdd 0 {vdd}

.control
set num_threads=1
tran {step} {stop} {start} {tmax}
let vdiff = v(outp) - v(outn)
let iin = 0.9 * v(popt)
set wr_singlescale
set wr_vecnames
wrdata {name}.txt vdiff iin
.endc
.end
"""

NOISE_DECK = """{title}
.include {wrapper}
.include {photodiode}
.temp {temp}
.options method=gear reltol=1e-4

xdut pd outp outn vdd 0 rx_afe
xpd pd popt 0 photodiode
xslp outp 0 slicer_load
xsln outn 0 slicer_load
vdd vdd 0 {vdd}
vopt popt 0 dc {power} ac {{1/0.9}}

.control
set num_threads=1
ac lin 1 100e6 100e6
let zt = mag(v(outp) - v(outn))
echo "zt_100m = $&zt"
noise v(outp,outn) vopt dec 50 {low} {high}
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata {name}.txt onoise_spectrum
setplot noise2
echo "onoise_total = $&onoise_total"
.endc
.end
"""


# model and its corner

def load_model(path):
    """Wrapper, corner, supply and temperature of a fitted model folder or wrapper file."""
    path = Path(path)
    wrapper = path / "rx_afe_model.sp" if path.is_dir() else path
    params_path = wrapper.parent / "params.json"
    if not wrapper.is_file():
        raise RecordError(f"no model wrapper at {wrapper}")
    if not params_path.is_file():
        raise RecordError(f"no params.json beside {wrapper}")
    try:
        params = json.loads(params_path.read_text())
    except ValueError as error:
        raise RecordError(f"{params_path}: not JSON ({error})") from None
    missing = [key for key in ("corner", "vdd", "temp") if key not in params]
    if missing:
        raise RecordError(f"{params_path}: lacks {', '.join(missing)}")
    if "rx_afe_va" not in wrapper.read_text():
        raise RecordError(f"{wrapper} does not instantiate rx_afe_va")
    return {"corner": str(params["corner"]), "wrapper": str(wrapper), "vdd": float(params["vdd"]),
            "temp": float(params["temp"]), "params": params}


def source_line(model):
    return f"{MODEL_NAME}, corner {model['corner']}, wrapper {model['wrapper']}"


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no pattern layout at {path}; run bench/long_patterns.py first")
    layout = json.loads(path.read_text())
    for key in ("rate", "low", "high", "duration", "marks", "symbols"):
        if key not in layout:
            raise RecordError(f"{path}: lacks {key}")
    return layout


def find_mark(layout, name):
    for mark in layout["marks"]:
        if mark["name"] == name:
            return mark["start"], mark["count"]
    raise RecordError(f"the pattern has no {name} mark")


# ngspice

def run_ngspice(deck, folder, name, osdi):
    """Run one deck in folder on one thread and return its wall time."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not Path(osdi).is_file():
        raise RecordError(f"no compiled model at {osdi}; run make model")
    output = folder / f"{name}.txt"
    if output.exists():
        output.unlink()
    started = time.monotonic()
    try:
        run_deck(deck, name, str(folder), None, str(folder / name), osdi=[osdi], timeout=RUN_TIMEOUT)
    except LoopError as error:
        raise RecordError(str(error)) from None
    elapsed = time.monotonic() - started
    if not output.is_file():
        raise RecordError(f"{folder / name}: ngspice wrote no {output.name}")
    return elapsed


def tran_deck(model, stimulus, name, layout, step, tmax, start=0.0):
    return TRAN_DECK.format(
        title=f"{name} on the model, {model['corner']}", wrapper=Path(model["wrapper"]).resolve(),
        photodiode=ROOT / "bench/photodiode.sp", stimulus=Path(stimulus).resolve(), temp=model["temp"],
        vdd=model["vdd"], step=f"{step:.6g}", stop=f"{layout['duration']:.9g}", start=f"{start:.9g}",
        tmax=f"{tmax:.6g}", name=name)


def noise_deck(model, name, mean_current):
    return NOISE_DECK.format(
        title=f"output noise of the model, {model['corner']}", wrapper=Path(model["wrapper"]).resolve(),
        photodiode=ROOT / "bench/photodiode.sp", temp=model["temp"], vdd=model["vdd"],
        power=f"{mean_current / RESPONSIVITY:.6g}", low=f"{NOISE_BAND[0]:g}", high=f"{NOISE_BAND[1]:g}", name=name)


def read_transient(path):
    return read_table(path, ("time", "vdiff", "iin"), "transient record", least_rows=100)


def read_noise(log_path):
    """Z_T at 100 MHz and the integrated output noise printed by the noise deck."""
    if not Path(log_path).is_file():
        raise RecordError(f"no noise log at {log_path}")
    values = {}
    for line in Path(log_path).read_text(errors="replace").splitlines():
        match = re.match(r"^(zt_100m|onoise_total) = (\S+)\s*$", line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RecordError(f"{log_path}: unparsed value in '{line.strip()}'") from None
    for key in ("zt_100m", "onoise_total"):
        if key not in values:
            raise RecordError(f"{log_path}: no {key} line")
        if not math.isfinite(values[key]) or values[key] <= 0:
            raise RecordError(f"{log_path}: {key} = {values[key]} is not a finite positive value")
    return values["zt_100m"], values["onoise_total"]


# bit errors and sensitivity

def log10_ber(ones, zeros, sigma, threshold):
    """log10 of the mean error probability of every bit, Gaussian with sigma about its sample."""
    return float(log10_ber_grid(ones, zeros, sigma, np.array([threshold]))[0])


def log10_ber_grid(ones, zeros, sigma, thresholds):
    levels = thresholds[:, None]
    logs = np.concatenate((special.log_ndtr((levels - ones) / sigma), special.log_ndtr((zeros - levels) / sigma)),
                          axis=1)
    return (special.logsumexp(logs, axis=1) - math.log(logs.shape[1])) / math.log(10)


def best_threshold(ones, zeros, sigma, steps=81):
    """Threshold of the lowest BER and that BER's log10, from a grid refined around its best point."""
    low = min(ones.min(), zeros.min())
    high = max(ones.max(), zeros.max())
    grid = np.linspace(low, high, steps)
    values = log10_ber_grid(ones, zeros, sigma, grid)
    best = int(np.argmin(values))
    bounds = (grid[max(best - 1, 0)], grid[min(best + 1, steps - 1)])
    found = optimize.minimize_scalar(lambda level: log10_ber(ones, zeros, sigma, level), bounds=bounds,
                                     method="bounded", options={"xatol": sigma * 1e-3})
    if found.fun < values[best]:
        return float(found.x), float(found.fun)
    return float(grid[best]), float(values[best])


def bathtub(record, centres, bits, sigma, delay, period, steps=BATHTUB_STEPS):
    """log10 BER and best threshold at phases from a period before delay to a period after it."""
    # Span two periods, since the best phase may lie anywhere on a flat eye and one period would cut the tub.
    offsets = np.linspace(-period, period, steps)
    log_ber = np.empty(steps)
    thresholds = np.empty(steps)
    for index, offset in enumerate(offsets):
        samples = np.interp(centres + delay + offset, record["time"], record["vdiff"])
        thresholds[index], log_ber[index] = best_threshold(samples[bits], samples[~bits], sigma)
    return offsets, log_ber, thresholds


def bathtub_width(offsets, log_ber, target=LOG_BER_TARGET):
    """Span of phase around the lowest BER where the BER stays at or below the target."""
    best = int(np.argmin(log_ber))
    if log_ber[best] > target:
        return 0.0
    edges = []
    for step in (-1, 1):
        index = best
        while 0 <= index + step < len(log_ber) and log_ber[index + step] <= target:
            index += step
        if not 0 <= index + step < len(log_ber):
            edges.append(offsets[index])
            continue
        inner, outer = log_ber[index], log_ber[index + step]
        share = (target - inner) / (outer - inner)
        edges.append(offsets[index] + share * (offsets[index + step] - offsets[index]))
    return float(edges[1] - edges[0])


def dbm(power):
    return 10 * math.log10(power / 1e-3)


def oma_for_q(sigma_out, gain, q=Q_TARGET):
    """Optical modulation amplitude (W) whose output step is 2 q sigma_out through gain (V/A)."""
    if not (sigma_out > 0 and gain > 0):
        raise RecordError(f"no sensitivity from sigma {sigma_out:g} V and gain {gain:g} ohm")
    return 2 * q * sigma_out / gain / RESPONSIVITY


# eye analysis

def period_bits(record, layout):
    """Bit centres and values of the PRBS15 period, checked against the pattern."""
    period = 1 / layout["rate"]
    start, count = find_mark(layout, "period")
    centres, bits = eye.input_bits(record, period, (start - 0.25) * period, (start + count - 0.25) * period)
    expected = np.array([symbol == "1" for symbol in layout["symbols"][start:start + count]])
    if len(bits) != count or not np.array_equal(bits, expected):
        raise RecordError("the record's input does not follow the PRBS15 pattern")
    return centres, bits


def best_phase(record, centres, bits):
    delays = np.linspace(0, eye.LATENCY_MAX, eye.STEPS)
    openings = eye.eye_opening(record, centres, bits, delays)
    best = int(np.argmax(openings))
    return float(delays[best]), float(openings[best])


def eye_density(record, centres, delay, period, phases=161, levels=160):
    """Count of bits at each phase (two periods) and output level, for the eye plot."""
    offsets = np.linspace(-period, period, phases)
    samples = np.array([np.interp(centres + delay + offset, record["time"], record["vdiff"]) for offset in offsets])
    span = np.max(np.abs(samples)) * 1.05
    edges = np.linspace(-span, span, levels + 1)
    counts = np.array([np.histogram(column, edges)[0] for column in samples])
    return offsets, edges, counts


def analyse_eye(record, small_record, layout, small_layout, zt_100m, sigma_out):
    period = 1 / layout["rate"]
    centres, bits = period_bits(record, layout)
    delay, opening = best_phase(record, centres, bits)
    offsets, log_ber, thresholds = bathtub(record, centres, bits, sigma_out, delay, period)

    small_centres, small_bits = period_bits(small_record, small_layout)
    small_delay, small_opening = best_phase(small_record, small_centres, small_bits)
    small_step = small_layout["high"] - small_layout["low"]
    if small_opening <= 0:
        raise RecordError(f"the small eye is closed ({small_opening * 1e3:.2f} mV)")
    eye_gain = small_opening / small_step

    oma_noise = oma_for_q(sigma_out, zt_100m)
    oma_isi = oma_for_q(sigma_out, eye_gain)
    figures = {
        "eye": opening, "latency": delay, "sigma_out": sigma_out, "zt_100m": zt_100m,
        "sigma_in": sigma_out / zt_100m, "q_eye": opening / 2 / sigma_out, "log10_ber_best": float(log_ber.min()),
        "bathtub_width": bathtub_width(offsets, log_ber), "oma_noise": oma_noise, "oma_noise_dbm": dbm(oma_noise),
        "eye_small": small_opening, "small_step": small_step, "eye_gain": eye_gain,
        "oma_isi": oma_isi, "oma_isi_dbm": dbm(oma_isi),
    }
    samples = np.interp(centres + delay, record["time"], record["vdiff"])
    density_offsets, density_edges, density = eye_density(record, centres, delay, period)
    arrays = {"bathtub_offset": offsets, "bathtub_log10_ber": log_ber, "bathtub_threshold": thresholds,
              "samples": samples.astype(np.float32), "bits": bits, "density_offset": density_offsets,
              "density_edges": density_edges, "density": density.astype(np.uint32)}
    return figures, arrays


# runs of equal bits and loss of light

def symbol_samples(record, layout, first, count, delay):
    """Samples at delay after the centres of symbols first to first + count, and their bits."""
    period = 1 / layout["rate"]
    symbols = layout["symbols"][first:first + count]
    if len(symbols) != count or any(symbol not in "01" for symbol in symbols):
        raise RecordError(f"symbols {first} to {first + count} are not all data")
    centres = (np.arange(first, first + count) + 0.5) * period
    if centres[0] < record["time"][0] or centres[-1] + delay > record["time"][-1]:
        raise RecordError(f"the record does not cover symbols {first} to {first + count}")
    bits = np.array([symbol == "1" for symbol in symbols])

    # Check the input against the pattern before trusting the layout.
    current = np.interp(centres, record["time"], record["iin"])
    middle = (layout["low"] + layout["high"]) / 2
    if not np.array_equal(current > middle, bits):
        raise RecordError(f"the record's input does not follow the pattern at symbols {first} to {first + count}")
    return centres, bits, np.interp(centres + delay, record["time"], record["vdiff"])


def analyse_runs(record, layout, settle_bits=512, margin=128):
    """Drift over each inserted run, and its share of the lead-in PRBS's eye."""
    first_run = min(mark["start"] for mark in layout["marks"])
    lead_first = 1 + settle_bits
    centres, bits, _ = symbol_samples(record, layout, lead_first, first_run - lead_first, 0.0)
    delay, eye_lead = best_phase(record, centres, bits)
    figures = {"eye_lead": eye_lead, "latency": delay}
    arrays = {}
    for mark in layout["marks"]:
        start, count, name = mark["start"], mark["count"], mark["name"]
        ones = name.startswith("ones")
        _, _, trace = symbol_samples(record, layout, start - margin, count + 2 * margin, delay)

        # Measure from the run's eighth bit to its last but one, out of reach of the bits around it.
        first, last = trace[margin + 7], trace[margin + count - 2]
        drift = first - last if ones else last - first
        figures[f"drift_{name}"] = float(drift)
        figures[f"drift_{name}_share"] = float(drift / eye_lead)
        arrays[f"trace_{name}"] = trace.astype(np.float32)
    return figures, arrays


def window_eyes(samples, bits, window=WINDOW_BITS):
    """Eye of each window of bits about a zero threshold, and with a free threshold."""
    ones = np.where(bits, samples, np.inf)
    zeros = np.where(bits, -np.inf, samples)
    lowest_one = sliding_window_view(ones, window).min(axis=1)
    highest_zero = sliding_window_view(zeros, window).max(axis=1)
    return 2 * np.minimum(lowest_one, -highest_zero), lowest_one - highest_zero


def about_zero(samples, bits):
    return 2 * min(samples[bits].min(), -samples[~bits].max())


def held_from(values, level):
    """First index from which every value is at least level, or None if the last one is below it."""
    below = np.nonzero(values < level)[0]
    if below.size == 0:
        return 0
    if below[-1] == values.size - 1:
        return None
    return int(below[-1]) + 1


def analyse_dark(record, layout, window=WINDOW_BITS):
    """Eye recovery after the light returns."""
    period = 1 / layout["rate"]
    start, count = find_mark(layout, "light")
    light_time = start * period

    # Take the sampling phase from the settled end of the record, short of the latency search.
    usable = count - int(np.ceil(eye.LATENCY_MAX / period)) - 2
    quarter = usable // 4
    centres, bits, _ = symbol_samples(record, layout, start + usable - quarter, quarter, 0.0)
    delay, _ = best_phase(record, centres, bits)
    centres, bits, samples = symbol_samples(record, layout, start, usable, delay)

    steady = about_zero(samples[-quarter:], bits[-quarter:])
    eighth = quarter // 2
    late = about_zero(samples[-eighth:], bits[-eighth:])
    earlier = about_zero(samples[-quarter:-eighth], bits[-quarter:-eighth])
    settled = abs(late - earlier) <= 0.02 * abs(steady)

    zero_eye, free_eye = window_eyes(samples, bits, window)
    times = centres[:len(zero_eye)] - light_time
    dark = (record["time"] > light_time - 150e-9) & (record["time"] < light_time)
    if not dark.any():
        raise RecordError("the record holds no output before the light returns")

    def time_of(index):
        return None if index is None else float(times[index])

    figures = {
        "latency": delay, "steady_eye": float(steady), "steady_settled": bool(settled),
        "dark_level": float(record["vdiff"][dark].mean()),
        "reopen_110mv": time_of(held_from(zero_eye, EYE_LIMIT)),
        "settle_10pct": time_of(held_from(zero_eye, 0.9 * steady)) if settled and steady > 0 else None,
        "reopen_110mv_free_threshold": time_of(held_from(free_eye, EYE_LIMIT)),
        "record_after_light": float(count * period),
    }
    arrays = {"window_time": times.astype(np.float32), "window_eye": zero_eye.astype(np.float32),
              "window_eye_free": free_eye.astype(np.float32)}
    return figures, arrays


# results

def write_summary(folder, section, entry):
    """Put one target's section into the corner's summary.json, keeping the other target's."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "summary.json"
    summary = {}
    if path.is_file():
        try:
            summary = json.loads(path.read_text())
        except ValueError:
            summary = {}
    summary[section] = entry
    path.write_text(json.dumps(summary, indent=2) + "\n")


def in_units(figures, table):
    """Figures in the units of the table, as the summary keeps and prints them."""
    scaled = {}
    for name, _, scale, _ in table:
        if name not in figures:
            raise RecordError(f"no {name} among the figures")
        scaled[name] = None if figures[name] is None else figures[name] * scale
    return scaled


def print_figures(section, corner, figures, table, source):
    for name, unit, _, form in table:
        value = figures[name]
        label = f"{section}.{name}.{corner}"
        text = "none in the record" if value is None else f"{value:{form}} {unit}".rstrip()
        print(f"{label} = {text}")
        print(f"source {label} = {source}")


def run_jobs(jobs, workers=2):
    """Run (key, function) jobs two at a time; each result is its value or the RecordError it raised."""
    def call(job):
        key, function = job
        try:
            return key, function()
        except RecordError as error:
            return key, error

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(pool.map(call, jobs))


def models_from(paths):
    models, failures = [], []
    for path in paths:
        try:
            models.append(load_model(path))
        except RecordError as error:
            failures.append(f"{path}: {error}")
    return models, failures


def eye_target(args):
    models, failures = models_from(args.models)
    patterns = Path(args.patterns)
    try:
        layout = read_layout(patterns / "eye.json")
        small_layout = read_layout(patterns / "eye_small.json")
    except RecordError as error:
        print(f"model_records: error: {error}", file=sys.stderr)
        return 1

    # Run the decks, two at a time.
    jobs = []
    for model in models:
        folder = Path(args.out) / model["corner"]
        period = 1 / layout["rate"]
        for name, stimulus, layout_used in (("eye", patterns / "eye.inc", layout),
                                           ("eye_small", patterns / "eye_small.inc", small_layout)):
            deck = tran_deck(model, stimulus, name, layout_used, period / 32, 2e-12)
            jobs.append(((model["corner"], name), lambda deck=deck, folder=folder, name=name:
                         run_ngspice(deck, folder, name, args.osdi)))
        deck = noise_deck(model, "noise", (layout["low"] + layout["high"]) / 2)
        jobs.append(((model["corner"], "noise"), lambda deck=deck, folder=folder:
                     run_ngspice(deck, folder, "noise", args.osdi)))
    print(f"model_records: {len(jobs)} ngspice runs for the eye, two at a time", file=sys.stderr)
    results = run_jobs(jobs)

    for line in EYE_METHOD:
        print(f"method: {line}")
    for model in models:
        corner, folder = model["corner"], Path(args.out) / model["corner"]
        times = {name: results[(corner, name)] for name in ("eye", "eye_small", "noise")}
        entry = {"source": source_line(model), "wrapper": model["wrapper"], "params": model["params"],
                 "method": list(EYE_METHOD), "units": {name: unit for name, unit, _, _ in EYE_FIGURES}}
        try:
            for name, result in times.items():
                if isinstance(result, RecordError):
                    raise result
            print(f"model_records: measuring the {corner} eye", file=sys.stderr)
            zt_100m, sigma_out = read_noise(folder / "noise.log")
            spectrum = read_table(folder / "noise.txt", ("frequency", "onoise_spectrum"), "noise spectrum")
            figures, arrays = analyse_eye(read_transient(folder / "eye.txt"), read_transient(folder / "eye_small.txt"),
                                          layout, small_layout, zt_100m, sigma_out)
        except RecordError as error:
            entry.update(status="failed", error=str(error), run_seconds={
                name: value for name, value in times.items() if not isinstance(value, RecordError)})
            write_summary(folder, "eye", entry)
            failures.append(f"{corner}: {error}")
            print(f"eye.status.{corner} = failed ({error})")
            continue
        arrays.update(noise_frequency=spectrum["frequency"], noise_spectrum=spectrum["onoise_spectrum"])
        np.savez_compressed(folder / "eye.npz", **arrays)
        figures = in_units(figures, EYE_FIGURES)
        entry.update(status="measured", figures=figures, run_seconds=times)
        write_summary(folder, "eye", entry)
        print_figures("eye", corner, figures, EYE_FIGURES, source_line(model))
        for name, seconds in times.items():
            print(f"run_time.{name}.{corner} = {seconds:.2f} s")

    for failure in failures:
        print(f"model_records: error: {failure}", file=sys.stderr)
    return 1 if failures else 0


def runs_target(args):
    models, failures = models_from(args.models)
    patterns = Path(args.patterns)
    try:
        layout = read_layout(patterns / "runs.json")
        dark_layout = read_layout(patterns / "dark.json")
        light_start, _ = find_mark(dark_layout, "light")
    except RecordError as error:
        print(f"model_records: error: {error}", file=sys.stderr)
        return 1

    # Save the dark record only from shortly before the light returns, or it runs to gigabytes.
    period = 1 / layout["rate"]
    dark_start = light_start * period - 200e-9
    jobs = []
    for model in models:
        folder = Path(args.out) / model["corner"]
        runs_deck = tran_deck(model, patterns / "runs.inc", "runs", layout, period / 16, period / 16)
        dark_deck = tran_deck(model, patterns / "dark.inc", "dark", dark_layout, period / 16, period / 16, dark_start)
        jobs.append(((model["corner"], "runs"), lambda deck=runs_deck, folder=folder:
                     run_ngspice(deck, folder, "runs", args.osdi)))
        jobs.append(((model["corner"], "dark"), lambda deck=dark_deck, folder=folder:
                     run_ngspice(deck, folder, "dark", args.osdi)))
    print(f"model_records: {len(jobs)} ngspice runs for the runs and loss of light, two at a time", file=sys.stderr)
    results = run_jobs(jobs)

    for line in RUNS_METHOD:
        print(f"method: {line}")
    for model in models:
        corner, folder = model["corner"], Path(args.out) / model["corner"]
        times = {name: results[(corner, name)] for name in ("runs", "dark")}
        entry = {"source": source_line(model), "wrapper": model["wrapper"], "params": model["params"],
                 "method": list(RUNS_METHOD), "units": {name: unit for name, unit, _, _ in RUNS_FIGURES}}
        try:
            for name, result in times.items():
                if isinstance(result, RecordError):
                    raise result
            print(f"model_records: measuring the {corner} runs and loss of light", file=sys.stderr)
            figures, arrays = analyse_runs(read_transient(folder / "runs.txt"), layout)
            dark_figures, dark_arrays = analyse_dark(read_transient(folder / "dark.txt"), dark_layout)
        except RecordError as error:
            entry.update(status="failed", error=str(error), run_seconds={
                name: value for name, value in times.items() if not isinstance(value, RecordError)})
            write_summary(folder, "runs", entry)
            failures.append(f"{corner}: {error}")
            print(f"runs.status.{corner} = failed ({error})")
            continue
        figures["latency_runs"] = figures.pop("latency")
        settled = dark_figures.pop("steady_settled")
        figures.update(dark_figures)
        arrays.update(dark_arrays)
        np.savez_compressed(folder / "runs.npz", **arrays)

        # Record a recovery that never comes as a failure of the run.
        status = "measured"
        if figures["reopen_110mv"] is None:
            status = "never reopened"
            failures.append(f"{corner}: the eye never reopens by 110 mV in the record")
        elif figures["settle_10pct"] is None:
            status = "not settled"
            failures.append(f"{corner}: the eye does not settle within the record")
        figures = in_units(figures, RUNS_FIGURES)
        entry.update(status=status, figures=figures, steady_settled=settled, run_seconds=times)
        write_summary(folder, "runs", entry)
        print_figures("runs", corner, figures, RUNS_FIGURES, source_line(model))
        print(f"runs.status.{corner} = {status}")
        for name, seconds in times.items():
            print(f"run_time.{name}.{corner} = {seconds:.2f} s")

    for failure in failures:
        print(f"model_records: error: {failure}", file=sys.stderr)
    return 1 if failures else 0


# plots for the datasheet

def plot_records(folder, doc_folder, corners=("typical", "slow_hot")):
    """Eye of each corner, bathtub and loss-of-light recovery as PNGs in doc_folder; returns their paths."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder, doc_folder = Path(folder), Path(doc_folder)
    doc_folder.mkdir(parents=True, exist_ok=True)
    data = {}
    for corner in corners:
        summary_path = folder / corner / "summary.json"
        if not summary_path.is_file():
            raise RecordError(f"no records at {summary_path}")
        summary = json.loads(summary_path.read_text())
        for section in ("eye", "runs"):
            if summary.get(section, {}).get("figures") is None:
                raise RecordError(f"{summary_path}: no measured {section} section")
        data[corner] = {"summary": summary, "eye": dict(np.load(folder / corner / "eye.npz")),
                        "runs": dict(np.load(folder / corner / "runs.npz"))}
    written = []

    # Draw each corner's eye as a density of every bit.
    for corner in corners:
        arrays, section = data[corner]["eye"], data[corner]["summary"]["eye"]
        figure, axis = plt.subplots(figsize=(6, 3.6), dpi=80)
        offsets, edges = arrays["density_offset"] * 1e12, arrays["density_edges"] * 1e3
        axis.pcolormesh(offsets, (edges[:-1] + edges[1:]) / 2, np.log10(1 + arrays["density"].T),
                        cmap="Blues", shading="nearest")
        axis.set_xlabel("time from the sampling phase (ps)")
        axis.set_ylabel("outp - outn (mV)")
        axis.set_title(f"PRBS15, 6 Gb/s, {corner}, eye {section['figures']['eye']:.0f} mV, "
                       f"Verilog-A model ({section['wrapper']})", fontsize=7)
        figure.tight_layout()
        path = doc_folder / f"model_eye_{corner}.png"
        figure.savefig(path)
        plt.close(figure)
        written.append(path)

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=80)
    for corner in corners:
        arrays = data[corner]["eye"]
        axis.plot(arrays["bathtub_offset"] * 1e12, arrays["bathtub_log10_ber"], label=corner)
    axis.axhline(LOG_BER_TARGET, color="grey", linestyle=":", linewidth=1)
    axis.set_ylim(-40, 0)
    axis.set_xlabel("sampling phase from the best (ps), a period either side")
    axis.set_ylabel("log10 BER")
    axis.set_title("Bathtub of PRBS15 with the output noise, Verilog-A model", fontsize=8)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    path = doc_folder / "model_bathtub.png"
    figure.savefig(path)
    plt.close(figure)
    written.append(path)

    # Show three times the slowest settling, where the record has it.
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=80)
    for corner in corners:
        arrays = data[corner]["runs"]
        axis.plot(arrays["window_time"] * 1e6, arrays["window_eye"] * 1e3, linewidth=0.8, label=corner)
    settles = [data[corner]["summary"]["runs"]["figures"].get("settle_10pct") for corner in corners]
    if all(settle is not None for settle in settles):
        axis.set_xlim(0, 3 * max(settles))
    axis.axhline(EYE_LIMIT * 1e3, color="grey", linestyle=":", linewidth=1)
    axis.set_xlabel("time after the light returns (us)")
    axis.set_ylabel(f"{WINDOW_BITS}-bit eye about zero (mV)")
    axis.set_title("Recovery from 10 us without light, Verilog-A model", fontsize=8)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    path = doc_folder / "model_loss_of_light.png"
    figure.savefig(path)
    plt.close(figure)
    written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("target", choices=("eye", "runs"))
    parser.add_argument("models", nargs="+", help="fitted model folders (rx_afe_model.sp and params.json) or wrappers")
    parser.add_argument("--patterns", default="build/records/patterns", help="folder of bench/long_patterns.py output")
    parser.add_argument("--out", default="build/records")
    parser.add_argument("--osdi", default=str(ROOT / "build/rx_afe.osdi"))
    args = parser.parse_args(argv)
    return eye_target(args) if args.target == "eye" else runs_target(args)


if __name__ == "__main__":
    sys.exit(main())
