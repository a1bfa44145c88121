"""Model fit and its comparison"""

import json
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import ac
import model_fit
from loop_gain import LoopError
from records import RecordError

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = np.logspace(3, np.log10(20e9), 731)
PARAMS = {
    "f_low": 250e3, "zt0": -910.0, "f0_tia": 4.8e9, "q_tia": 1.1, "fp_tia": 4.8e9,
    "a1": 2.17, "f1": 5.1e9, "q1": 0.78, "a2": 3.34, "f2": 5.7e9, "q2": 0.73,
    "a3": 0.219, "f3": 8.1e9, "q3": 0.67, "ab": -2.05, "fb": 5.7e9,
}


def responses_of(params):
    """Node responses of a chain with known sections, as the probe AC run gives them."""
    models = model_fit.block_models(FREQUENCY, params)
    responses, running = {}, 1.0
    for name in ("tia",) + model_fit.STAGES + ("out",):
        running = running * models[name]
        responses[name] = running
    return responses


def bandwidth(params):
    return ac.measure(FREQUENCY, 20 * np.log10(np.abs(model_fit.chain(FREQUENCY, params))))["bw"]


# Signal path

def test_known_sections_are_recovered():
    print("fitting a chain of known sections")
    fitted = model_fit.fit_signal_path(FREQUENCY, responses_of(PARAMS), PARAMS["f_low"], bandwidth(PARAMS) * 1e9, 0.05)
    for name in ("zt0", "a1", "a2", "a3", "ab", "f1", "f2", "f3", "fb"):
        assert fitted[name] == pytest.approx(PARAMS[name], rel=0.02), name
    assert bandwidth(fitted) == pytest.approx(bandwidth(PARAMS), rel=0.005)


def test_signs_of_inverting_blocks_are_kept():
    fitted = model_fit.fit_signal_path(FREQUENCY, responses_of(PARAMS), PARAMS["f_low"], bandwidth(PARAMS) * 1e9, 0.05)
    assert fitted["zt0"] < 0 and fitted["ab"] < 0 and fitted["a1"] > 0


@pytest.mark.parametrize("name", ["f1", "fb"])
def test_a_pole_at_twice_its_frequency_is_seen(name):
    moved = dict(PARAMS, **{name: 2 * PARAMS[name]})
    fitted = model_fit.fit_signal_path(FREQUENCY, responses_of(moved), PARAMS["f_low"], bandwidth(moved) * 1e9, 0.05)
    assert fitted[name] == pytest.approx(moved[name], rel=0.05)
    assert model_fit.relative_error(bandwidth(fitted), bandwidth(moved)) < 0.5
    assert model_fit.relative_error(bandwidth(fitted), bandwidth(PARAMS)) > 3


def test_a_response_that_no_section_fits_fails():
    responses = responses_of(PARAMS)
    responses["ch1"] = responses["ch1"] * np.exp(-1j * 2 * np.pi * FREQUENCY * 200e-12)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_signal_path(FREQUENCY, responses, PARAMS["f_low"], bandwidth(PARAMS) * 1e9, 0.05)


def test_relative_error_is_positive_both_ways():
    assert model_fit.relative_error(3.0, 4.0) == pytest.approx(25.0)
    assert model_fit.relative_error(5.0, 4.0) == pytest.approx(25.0)
    with pytest.raises(model_fit.FitError):
        model_fit.relative_error(float("nan"), 4.0)


# Noise, supply and limit

def test_known_noise_terms_are_recovered():
    frequency = np.logspace(7, np.log10(4.5e9), 136)
    zt = model_fit.chain(frequency, PARAMS)
    density = np.abs(zt) ** 2 * (1e-15 / frequency + 7e-23 + 7e-42 * frequency ** 2)
    fitted = model_fit.fit_noise(frequency, density, zt)
    assert fitted["s1"] == pytest.approx(1e-15, rel=0.01)
    assert fitted["s0"] == pytest.approx(7e-23, rel=0.01)
    assert fitted["s2"] == pytest.approx(7e-42, rel=0.01)


def test_known_supply_terms_are_recovered():
    frequency = np.logspace(7, 9, 41)
    mean = model_fit.lead_lags(frequency, -0.054, -1 / 1e9, 1 / 1e9)
    odd = model_fit.lead_lags(frequency, 1.74, 0.0, 1 / 4e9)
    even = model_fit.lead_lags(frequency, -0.55, 1 / 1e9, 1 / 4e9, -1 / 2e9, 1 / 4e9)
    fitted = model_fit.fit_supply(frequency, mean, mean + even - odd, mean + even + odd, 100e-6, 0.05)
    assert fitted["ks0"] == pytest.approx(-0.054, rel=0.01)
    assert fitted["k1"] == pytest.approx(1.74 / 100e-6, rel=0.01)
    assert fitted["k2"] == pytest.approx(-0.55 / 100e-6 ** 2, rel=0.01)
    assert fitted["fp_s1"] == pytest.approx(4e9, rel=0.02)


SUPPLY_FREQUENCY = np.logspace(7, 9, 41)


def test_mean_supply_gain_on_two_lead_lags_is_recovered():
    print("fitting a mean supply gain with two right-half-plane zeros near 1 GHz")
    mean = model_fit.lead_lags(SUPPLY_FREQUENCY, -0.015, -1 / 1e9, 1 / 1.9e9, -1 / 0.6e9, 1 / 1.9e9)
    even = model_fit.lead_lags(SUPPLY_FREQUENCY, 0.05, 0.0, 1 / 2e9)
    fitted = model_fit.fit_supply(SUPPLY_FREQUENCY, mean, mean + even - 0.7, mean + even + 0.7, 100e-6, 0.05)
    response = model_fit.lead_lags(SUPPLY_FREQUENCY, fitted["ks0"], *[1 / fitted[name] for name in
                                                                      ("fz_s", "fp_s", "fz_sb", "fp_sb")])
    assert fitted["ks0"] == pytest.approx(-0.015, rel=0.02)
    assert np.max(np.abs(response / mean - 1)) < 0.03


def test_a_difference_term_with_a_zero_point_fails():
    term = model_fit.lead_lags(SUPPLY_FREQUENCY, 0.05, 0.0, 1 / 2e9)
    term[10] = 0
    with pytest.raises(model_fit.FitError):
        model_fit.fit_lead_lags("term", SUPPLY_FREQUENCY, term, 1, 0.15, weighted=True)


def test_difference_term_with_two_right_half_plane_zeros_is_recovered():
    # small at low frequency and rising with lag, as the excursion-squared term at slow_hot
    print("fitting a difference term with right-half-plane zeros at 27 MHz and 1.1 GHz")
    term = model_fit.lead_lags(SUPPLY_FREQUENCY, 0.0053, -1 / 27e6, 1 / 2e9, -1 / 1.1e9, 1 / 2e9)
    gain, frequencies = model_fit.fit_lead_lags("term", SUPPLY_FREQUENCY, term, 2, 0.05, weighted=True)
    zeros = sorted(frequencies[::2])
    assert gain == pytest.approx(0.0053, rel=0.03)
    assert zeros == pytest.approx([-1.1e9, -27e6], rel=0.03)
    assert frequencies[1::2] == pytest.approx([2e9, 2e9], rel=0.03)


def notch(frequency, quality):
    s = 1j * frequency / 100e6
    return 0.005 * (1 + s / quality + s * s) / (1 + 1j * frequency / 2e9) ** 2


@pytest.mark.parametrize("quality", [1.5, 3.0])
def test_difference_term_with_a_notch_fits_only_weighted(quality):
    print(f"fitting a difference term with a notch of Q {quality} at 100 MHz, plain and weighted")
    term = notch(SUPPLY_FREQUENCY, quality)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_lead_lags("term", SUPPLY_FREQUENCY, term, 2, 0.15)
    gain, frequencies = model_fit.fit_lead_lags("term", SUPPLY_FREQUENCY, term, 2, 0.15, weighted=True)
    fitted = model_fit.lead_lags(SUPPLY_FREQUENCY, gain, *[1 / value for value in frequencies])
    scale = np.sqrt(np.mean(np.abs(term) ** 2))
    assert np.max(np.abs(fitted - term)) < 0.1 * scale


@pytest.mark.parametrize("weighted", [False, True])
def test_a_delay_fails_plain_and_weighted(weighted):
    term = 0.9 * np.exp(-2j * np.pi * SUPPLY_FREQUENCY * 1e-9)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_lead_lags("term", SUPPLY_FREQUENCY, term, 2, 0.15, weighted=weighted)


def test_negative_difference_term_keeps_its_sign():
    term = model_fit.lead_lags(SUPPLY_FREQUENCY, -0.068, -1 / 1.5e9, 1 / 1.9e9, 1 / 160e6, 1 / 1.9e9)
    gain, _ = model_fit.fit_lead_lags("term", SUPPLY_FREQUENCY, term, 2, 0.05, weighted=True)
    assert gain == pytest.approx(-0.068, rel=0.03)


def test_magnitude_weight_has_unit_mean_square():
    weight = model_fit.magnitude_weight(np.array([1.0, 3j, -2.0, 0.5 + 0.5j]))
    assert np.mean(weight ** 2) == pytest.approx(1.0)
    assert weight[1] / weight[0] == pytest.approx(3.0)
    with pytest.raises(model_fit.FitError):
        model_fit.magnitude_weight(np.zeros(4, dtype=complex))


def test_held_ripple_estimate_takes_the_worst_level():
    frequency = np.logspace(7, 9, 41)
    flat = np.ones_like(frequency, dtype=complex)
    for low, high, worst in ((2.0, 1.0, 10.0), (1.0, 2.0, 10.0)):
        estimate, _ = model_fit.ripple_estimate(frequency, 2000 * flat, frequency, 0.1 * flat, low * flat, high * flat)
        assert estimate == pytest.approx(worst)


def test_asymmetric_limits_are_recovered():
    current = np.linspace(0, 300e-6, 151)
    linear = 3000 * (current - model_fit.MEAN)
    vdiff = np.where(linear > 0, 0.2 * np.tanh(linear / 0.2), 0.3 * np.tanh(linear / 0.3))
    limits = model_fit.fit_limit(current, vdiff, 3000)
    assert limits["vlim_p"] == pytest.approx(0.2, rel=0.01)
    assert limits["vlim_n"] == pytest.approx(0.3, rel=0.01)


def test_supply_current_rise_is_recovered():
    current = np.linspace(0, 300e-6, 151)
    excursion = current - model_fit.MEAN
    fitted = model_fit.fit_supply_current(current, 8e-3 + 2.0 * excursion + 1.5e5 * excursion ** 2)
    assert fitted["ki1"] == pytest.approx(2.0, rel=1e-3)
    assert fitted["ki2"] == pytest.approx(1.5e5, rel=1e-3)


def test_a_transfer_without_compression_fails():
    current = np.linspace(0, 300e-6, 151)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_limit(current, 3000 * (current - model_fit.MEAN), 3000)


# Records and decks

def test_missing_probe_record_fails(tmp_path):
    with pytest.raises((model_fit.FitError, RecordError, LoopError)):
        model_fit.fit(str(tmp_path), {}, 1.2, 0.15)


def test_garbled_probe_record_fails(tmp_path):
    (tmp_path / "probes.txt").write_text("frequency a b\n1e3 1 x\n2e3 1 2\n")
    with pytest.raises((model_fit.FitError, RecordError, LoopError)):
        model_fit.fit(str(tmp_path), {}, 1.2, 0.15)


@pytest.mark.parametrize("log", ["", "irn = 1\nirn = 2\n", "irn = nan1\n"])
def test_echoed_figure_must_appear_once_as_a_number(log):
    with pytest.raises(model_fit.FitError):
        model_fit.echoed(log, "irn")


def test_deck_without_the_receiver_fails():
    with pytest.raises(model_fit.FitError):
        model_fit.with_circuit("title\n.include photodiode.sp\n", "x.sp", str(ROOT))


def test_held_circuit_needs_the_loop_instance(tmp_path):
    (tmp_path / "circuit").mkdir()
    (tmp_path / "circuit" / "rx_afe.sp").write_text(".subckt rx_afe pd outp outn vdd vss\n.ends rx_afe\n")
    with pytest.raises(model_fit.FitError):
        model_fit.held_circuit(str(tmp_path), str(tmp_path))


def test_main_without_inputs_fails(tmp_path, monkeypatch):
    for name in ("HEADER", "NETLIST", "DIR", "CORNER", "VDD", "TEMP"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    assert model_fit.main(["--dir", str(tmp_path)]) == 1


# The bench's figures

def supply_levels(even):
    mean = model_fit.lead_lags(SUPPLY_FREQUENCY, -0.054, -1 / 1e9, 1 / 1e9)
    odd = model_fit.lead_lags(SUPPLY_FREQUENCY, 0.94, 0.0, 1 / 4e9)
    return {"mean": mean, "low": mean + even - odd, "high": mean + even + odd}


@pytest.fixture
def stubbed_main(tmp_path, monkeypatch):
    """main with the simulations replaced by known records; returns a runner of main."""
    for name in ("header.spice", "cells.spice", "rx_afe.osdi"):
        (tmp_path / name).write_text("* stub\n")
    params = dict(PARAMS, s1=1e-15, s0=7e-23, s2=7e-42, vdd0=1.2)
    full = {"bw": 4.0, "zt_100m": 64.0, "hp_corner": 0.25}
    model = {"bw": 3.9, "zt_100m": 64.0, "hp_corner": 0.26, "irn": 12.0, "eye": 200.0, "power": 10.0}
    zt = model_fit.chain(FREQUENCY, PARAMS)
    monkeypatch.setattr(model_fit, "transistor_runs", lambda *args: (str(tmp_path), {"irn": 12.5}))
    monkeypatch.setattr(model_fit, "fit", lambda *args: (dict(params), full, (FREQUENCY, zt)))
    monkeypatch.setattr(model_fit, "signal_runs", lambda *args: dict(model))
    monkeypatch.setattr(model_fit, "ripple_run", lambda *args: 5.0)

    def run_main(even):
        monkeypatch.setattr(model_fit, "read_held_supply", lambda folder: (SUPPLY_FREQUENCY, supply_levels(even)))
        return model_fit.main(["--header", str(tmp_path / "header.spice"), "--netlist", str(tmp_path / "cells.spice"),
                               "--osdi", str(tmp_path / "rx_afe.osdi"), "--dir", str(tmp_path / "slow_hot"),
                               "--corner", "slow_hot", "--vdd", "1.08", "--temp", "100",
                               "--params", str(tmp_path / "model")])

    return tmp_path, run_main


def printed(text):
    return dict((name, float(value)) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M))


def test_bench_prints_every_figure_when_the_supply_fits(stubbed_main, capsys):
    print("running the bench on records whose supply terms fit")
    folder, run_main = stubbed_main
    even = model_fit.lead_lags(SUPPLY_FREQUENCY, 0.0053, -1 / 27e6, 1 / 2e9, -1 / 1.1e9, 1 / 2e9)
    assert run_main(even) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["bw_error"] == pytest.approx(2.5)
    assert figures["hp_corner"] == pytest.approx(0.26)
    assert figures["ripple_in"] == pytest.approx(5.0)
    assert "ripple_error" in figures
    assert (folder / "model" / "slow_hot" / "rx_afe_model.sp").is_file()


def test_failed_supply_fit_keeps_the_signal_figures_and_fails(stubbed_main, capsys):
    print("running the bench on records whose excursion-squared term no lead-lag fits")
    folder, run_main = stubbed_main
    (folder / "model" / "slow_hot").mkdir(parents=True)
    (folder / "model" / "slow_hot" / "rx_afe_model.sp").write_text("* an earlier fit\n")
    even = 0.05 * np.exp(-2j * np.pi * SUPPLY_FREQUENCY * 1e-9)
    assert run_main(even) == 1
    output = capsys.readouterr()
    figures = printed(output.out)
    assert figures["bw_error"] == pytest.approx(2.5)
    assert figures["hp_corner"] == pytest.approx(0.26)
    assert figures["noise_error"] == pytest.approx(4.0)
    assert "ripple_error" not in figures and "ripple_in" not in figures
    assert "supply excursion squared" in output.err
    assert not (folder / "model" / "slow_hot" / "rx_afe_model.sp").exists()


# The compiled model against its equations

@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    if shutil.which("openvaf") is None or shutil.which("ngspice") is None:
        pytest.fail("openvaf and ngspice are needed to check the compiled model")
    print("compiling model/rx_afe.va")
    subprocess.run(["openvaf", str(ROOT / "model" / "rx_afe.va"), "-o", str(folder / "rx_afe.osdi")], check=True)
    return folder


def run_model(folder, bench, params, first=(), last=()):
    params = dict(PARAMS, s1=1e-15, s0=7e-23, s2=7e-42, vdd0=1.2, **params)
    wrapper = folder / "wrapper.sp"
    wrapper.write_text(model_fit.wrapper_text(params, "test"))
    deck = model_fit.with_circuit(model_fit.read_bench(str(ROOT), bench), str(wrapper), str(ROOT),
                                  model_fit.model_front(1.2, 27))
    deck = model_fit.with_control(deck, first, last)
    return model_fit.run(deck, bench, str(folder), None, [str(folder / "rx_afe.osdi")])


def test_model_ac_follows_its_equations(compiled):
    run_model(compiled, "ac", {})
    record = np.loadtxt(compiled / "ac.txt", skiprows=1)
    expected = np.abs(model_fit.chain(record[:, 0], PARAMS))
    inside = record[:, 0] <= 10e9
    assert np.max(np.abs(record[inside, 1] / expected[inside] - 1)) < 0.01


def test_model_noise_follows_its_equations(compiled):
    run_model(compiled, "noise", {})
    record = np.loadtxt(compiled / "noise_density.txt", skiprows=1)
    frequency = record[:, 0]
    expected = np.abs(model_fit.chain(frequency, PARAMS)) * np.sqrt(1e-15 / frequency + 7e-23 + 7e-42 * frequency ** 2)
    assert np.max(np.abs(record[:, 1] / expected - 1)) < 0.02


def test_model_supply_gain_follows_its_equations(compiled):
    supply = {"ks0": -0.03, "fz_s": -2e9, "fp_s": 2e9, "fz_sb": 5e8, "fp_sb": 1.5e9, "k1": 1.7e4, "k2": -5e7}
    params = dict(PARAMS, s1=0, s0=0, s2=0, vdd0=1.2, voff=0.0, **supply)
    wrapper = compiled / "supply.sp"
    wrapper.write_text(model_fit.wrapper_text(params, "test"))
    deck = "\n".join([
        "Supply gain on the mean",
        f".include {wrapper}",
        f".include {ROOT / 'bench' / 'photodiode.sp'}",
        "xdut pd outp outn vdd 0 rx_afe",
        "xpd pd popt 0 photodiode",
        "xslp outp 0 slicer_load",
        "xsln outn 0 slicer_load",
        "vdd vdd 0 dc 1.2 ac 1",
        f"vopt popt 0 dc {model_fit.MEAN / model_fit.RESPONSIVITY:.6e}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "ac dec 20 10e6 1e9",
        "let supply = v(outp) - v(outn)",
        "wrdata supply.txt supply",
        ".endc",
        ".end",
    ]) + "\n"
    model_fit.run(deck, "supply", str(compiled), None, [str(compiled / "rx_afe.osdi")])
    frequency, (measured,) = model_fit.read_wrdata(str(compiled / "supply.txt"), 1)
    expected = model_fit.lead_lags(frequency, -0.03, 1 / -2e9, 1 / 2e9, 1 / 5e8, 1 / 1.5e9)
    assert np.max(np.abs(measured / expected - 1)) < 0.01


@pytest.mark.parametrize("level, limit", [(0.0, 0.25), (300e-6, 0.15)])
def test_model_output_limits(compiled, level, limit):
    gain = PARAMS["zt0"] * PARAMS["a1"] * PARAMS["a2"] * PARAMS["a3"] * PARAMS["ab"]
    expected = limit * np.tanh(gain * (level - model_fit.MEAN) / limit)
    params = dict(PARAMS, s1=0, s0=0, s2=0, vdd0=1.2, vlim_p=limit, vlim_n=limit)
    wrapper = compiled / "limit.sp"
    wrapper.write_text(model_fit.wrapper_text(params, "test"))
    mean = model_fit.MEAN / model_fit.RESPONSIVITY
    deck = "\n".join([
        "Output limit",
        f".include {wrapper}",
        f".include {ROOT / 'bench' / 'photodiode.sp'}",
        ".param vdd=1.2",
        "xdut pd outp outn vdd 0 rx_afe",
        "xpd pd popt 0 photodiode",
        "xslp outp 0 slicer_load",
        "xsln outn 0 slicer_load",
        "vdd vdd 0 1.2",
        f"vopt popt 0 pwl(0 {mean:.6e} 1n {mean:.6e} 1.1n {level / model_fit.RESPONSIVITY:.6e})",
        ".control",
        "tran 10p 6n",
        "let step = v(outp) - v(outn)",
        "meas tran settled find step at=5.9n",
        ".endc",
        ".end",
    ]) + "\n"
    log = model_fit.run(deck, "limit", str(compiled), None, [str(compiled / "rx_afe.osdi")])
    # the loop drifts less than 1 % of the step in 5 ns at a 250 kHz corner
    assert model_fit.echoed(log, "settled") == pytest.approx(expected, rel=0.01)
