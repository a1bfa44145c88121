"""Records on the receiver model"""

import json
import math

import numpy as np
import pytest
from scipy import special

import long_patterns
import model_records
from records import RecordError

RATE = 6e9
PERIOD = 1 / RATE
EDGE = 35e-12
RAMP = EDGE / 0.6
DELAY = 0.3e-9


def waveform(symbols, time, levels, delay=0.0):
    points = long_patterns.level_points([levels[symbol] for symbol in symbols], PERIOD, EDGE)
    corners, values = np.array(points).T
    return np.interp(time - delay, corners, values)


def layout_of(symbols, marks, low=20e-6, high=220e-6):
    return {"rate": RATE, "low": low, "high": high, "duration": len(symbols) * PERIOD,
            "marks": marks, "symbols": symbols}


def two_level_record(amplitude, step=PERIOD / 64):
    symbols, marks = long_patterns.eye_symbols(lead=16, tail=16)
    symbols = symbols[:1 + 16 + 2 * 127 + 16]
    marks = [{"name": "period", "start": 17, "count": 2 * 127}]
    time = np.arange(0, len(symbols) * PERIOD, step)
    record = {"time": time,
              "vdiff": waveform(symbols, time, {"0": -amplitude, "1": amplitude, "m": 0.0}, DELAY),
              "iin": waveform(symbols, time, {"0": 20e-6, "1": 220e-6, "m": 120e-6})}
    return record, layout_of(symbols, marks)


def q_function(x):
    return special.ndtr(-x)


def test_ber_of_two_levels_at_the_centre():
    ones, zeros = np.full(500, 0.1), np.full(500, -0.1)
    sigma = 0.1 / 7.03
    assert model_records.log10_ber(ones, zeros, sigma, 0.0) == pytest.approx(math.log10(q_function(7.03)), abs=1e-6)
    threshold, log_ber = model_records.best_threshold(ones, zeros, sigma)
    assert threshold == pytest.approx(0.0, abs=1e-4)
    assert log_ber == pytest.approx(-11.99, abs=0.02)


def test_best_threshold_follows_unequal_noise_free_levels():
    ones, zeros = np.full(100, 0.3), np.full(100, -0.1)
    threshold, _ = model_records.best_threshold(ones, zeros, 0.02)
    assert threshold == pytest.approx(0.1, abs=1e-4)


def test_bathtub_of_a_record_with_known_sigma():
    record, layout = two_level_record(0.1)
    centres, bits = model_records.period_bits(record, layout)
    delay, opening = model_records.best_phase(record, centres, bits)
    assert opening == pytest.approx(0.2, abs=1e-3)

    # At the best phase every bit is 0.1 V from the threshold, so the BER is Q(0.1 / sigma).
    sigma = 0.1 / 7.03
    offsets, log_ber, thresholds = model_records.bathtub(record, centres, bits, sigma, delay, PERIOD)
    assert log_ber.min() == pytest.approx(-11.99, abs=0.03)
    assert np.all(np.abs(thresholds[np.argmin(log_ber)]) < 1e-3)


def test_bathtub_width_across_linear_edges():
    record, layout = two_level_record(0.1)
    centres, bits = model_records.period_bits(record, layout)
    delay, _ = model_records.best_phase(record, centres, bits)

    # Half the bits cross in each edge, so the BER is 1e-12 where Q(0.1 |1 - 2 p / ramp| / sigma) is 2e-12.
    sigma = 0.1 / 20
    offsets, log_ber, _ = model_records.bathtub(record, centres, bits, sigma, delay, PERIOD)
    width = model_records.bathtub_width(offsets, log_ber)
    expected = PERIOD - RAMP * 6.93 / 20
    assert width == pytest.approx(expected, abs=3e-12)

    # Doubling sigma widens the closed part of each edge twofold.
    offsets, log_ber, _ = model_records.bathtub(record, centres, bits, 2 * sigma, delay, PERIOD)
    assert model_records.bathtub_width(offsets, log_ber) == pytest.approx(PERIOD - RAMP * 6.93 / 10, abs=3e-12)


def test_bathtub_width_of_a_closed_eye_is_zero():
    offsets = np.linspace(-1, 1, 11)
    assert model_records.bathtub_width(offsets, np.full(11, -3.0)) == 0.0


def test_sensitivity_from_q():
    power = model_records.oma_for_q(1e-3, 1000.0)
    assert power == pytest.approx(2 * 7.03 * 1e-6 / 0.9, rel=1e-9)
    assert power * 1e6 == pytest.approx(15.62, abs=0.01)
    assert model_records.dbm(power) == pytest.approx(-18.06, abs=0.01)
    with pytest.raises(RecordError):
        model_records.oma_for_q(float("nan"), 1000.0)


def test_drift_over_runs_of_equal_bits():
    symbols, marks = long_patterns.run_symbols(lead=1024, gap=400)
    time = np.arange(0, len(symbols) * PERIOD, PERIOD / 16)
    vdiff = waveform(symbols, time, {"0": -0.2, "1": 0.2, "m": 0.0}, DELAY)
    iin = waveform(symbols, time, {"0": 20e-6, "1": 220e-6, "m": 120e-6})

    # Move the last ten bits of each run towards the threshold by a known amount.
    drifts = {"ones_100": 0.03, "zeros_100": 0.01, "ones_1000": 0.05, "zeros_1000": 0.08}
    for mark in marks:
        end = (mark["start"] + mark["count"]) * PERIOD + DELAY
        inside = (time >= end - 10 * PERIOD) & (time < end)
        sign = -1 if mark["name"].startswith("ones") else 1
        vdiff[inside] += sign * drifts[mark["name"]]

    figures, arrays = model_records.analyse_runs({"time": time, "vdiff": vdiff, "iin": iin}, layout_of(symbols, marks))
    assert figures["eye_lead"] == pytest.approx(0.4, abs=1e-3)
    for name, drift in drifts.items():
        assert figures[f"drift_{name}"] == pytest.approx(drift, abs=1e-4)
        assert figures[f"drift_{name}_share"] == pytest.approx(drift / 0.4, abs=1e-3)
        assert len(arrays[f"trace_{name}"]) == int(name.split("_")[1]) + 256


def dark_record(offset, tau, amplitude=0.2, after_bits=8000):
    symbols, marks = long_patterns.dark_symbols(lead=32, dark_bits=120, after_bits=after_bits)
    light = marks[1]["start"] * PERIOD
    time = np.arange(0, len(symbols) * PERIOD, PERIOD / 16)
    vdiff = waveform(symbols, time, {"0": -amplitude, "1": amplitude, "m": 0.0, "d": 0.0}, DELAY)
    vdiff += np.where(time > light, offset * np.exp(-(time - light) / tau), 0.0)
    iin = waveform(symbols, time, {"0": 20e-6, "1": 220e-6, "m": 120e-6, "d": 0.0})
    return {"time": time, "vdiff": vdiff, "iin": iin}, layout_of(symbols, marks)


def test_reopen_after_a_known_decay():
    tau = 100e-9
    record, layout = dark_record(offset=0.4, tau=tau)
    figures, arrays = model_records.analyse_dark(record, layout)

    # The window is open once the offset at its first zero falls to 0.2 - 0.055 V.
    assert figures["reopen_110mv"] == pytest.approx(tau * math.log(0.4 / 0.145) - DELAY, abs=3e-9)
    assert figures["steady_eye"] == pytest.approx(0.4, abs=1e-3)
    assert figures["steady_settled"]
    assert figures["settle_10pct"] == pytest.approx(tau * math.log(0.4 / 0.02) - DELAY, abs=3e-9)
    assert figures["reopen_110mv_free_threshold"] < 5e-9
    assert len(arrays["window_eye"]) == len(arrays["window_time"])


def test_an_eye_that_never_reopens_is_reported():
    record, layout = dark_record(offset=2.0, tau=1e-3, after_bits=3000)
    figures, _ = model_records.analyse_dark(record, layout)
    assert figures["reopen_110mv"] is None
    assert figures["settle_10pct"] is None


def test_held_from():
    assert model_records.held_from(np.array([0, 2, 0, 2, 2]), 1) == 3
    assert model_records.held_from(np.array([2, 2]), 1) == 0
    assert model_records.held_from(np.array([2, 0]), 1) is None


def test_input_that_does_not_follow_the_pattern_fails():
    record, layout = dark_record(offset=0.4, tau=100e-9)
    record["iin"] = record["iin"][::-1].copy()
    with pytest.raises(RecordError, match="does not follow"):
        model_records.analyse_dark(record, layout)


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError, match="no transient record"):
        model_records.read_transient(tmp_path / "eye.txt")


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "eye.txt"
    rows = "\n".join(f"{index * 1e-12} 0.1 2e-05" for index in range(200))
    path.write_text("time vdiff iin\n" + rows + "\n3e-10 garbage 2e-05\n")
    with pytest.raises(RecordError, match="unreadable row"):
        model_records.read_transient(path)


@pytest.mark.parametrize("text, message", [
    ("zt_100m = 2699.3\nonoise_total = nan\n", "not a finite"),
    ("zt_100m = 2699.3\nonoise_total = inf\n", "not a finite"),
    ("zt_100m = 2699.3\nonoise_total = 0\n", "not a finite"),
    ("zt_100m = 2699.3\n", "no onoise_total"),
])
def test_noise_that_is_not_finite_fails(tmp_path, text, message):
    path = tmp_path / "noise.log"
    path.write_text(text)
    with pytest.raises(RecordError, match=message):
        model_records.read_noise(path)


def test_noise_values_are_read(tmp_path):
    path = tmp_path / "noise.log"
    path.write_text("Doing analysis\nzt_100m = 2699.32\nonoise_total = 1.639184e-03\n")
    assert model_records.read_noise(path) == (2699.32, 1.639184e-03)


def model_folder(tmp_path, params=None):
    folder = tmp_path / "typical"
    folder.mkdir()
    (folder / "rx_afe_model.sp").write_text(
        ".subckt rx_afe pd outp outn vdd vss\nnmodel pd outp outn vdd vss rx_afe_fit\n"
        ".model rx_afe_fit rx_afe_va\n.ends rx_afe\n")
    (folder / "params.json").write_text(json.dumps(params or {"corner": "typical", "vdd": 1.2, "temp": 27}))
    return folder


def test_model_folder_gives_corner_supply_and_temperature(tmp_path):
    model = model_records.load_model(model_folder(tmp_path))
    assert (model["corner"], model["vdd"], model["temp"]) == ("typical", 1.2, 27.0)
    assert model["wrapper"].endswith("rx_afe_model.sp")


def test_params_without_supply_fail(tmp_path):
    with pytest.raises(RecordError, match="lacks vdd"):
        model_records.load_model(model_folder(tmp_path, {"corner": "typical", "temp": 27}))


@pytest.mark.parametrize("target, patterns", [("eye", ("eye", "eye_small")), ("runs", ("runs", "dark"))])
def test_missing_model_fails(tmp_path, capsys, target, patterns):
    folder = tmp_path / "patterns"
    folder.mkdir()
    for name in patterns:
        kind = "eye" if name.startswith("eye") else name
        long_patterns.main([kind, "--output", str(folder / f"{name}.inc"), "--lead", "16", "--gap", "16",
                            "--dark", "1e-9", "--after", "2e-9"])
    status = model_records.main([target, str(tmp_path / "absent"), "--patterns", str(folder),
                                 "--out", str(tmp_path / "records")])
    assert status == 1
    assert "no model wrapper" in capsys.readouterr().err


def test_missing_patterns_fail(tmp_path, capsys):
    status = model_records.main(["eye", str(model_folder(tmp_path)), "--patterns", str(tmp_path / "absent")])
    assert status == 1
    assert "no pattern layout" in capsys.readouterr().err


def test_missing_plot_records_fail(tmp_path):
    with pytest.raises(RecordError, match="no records"):
        model_records.plot_records(tmp_path, tmp_path / "doc")


def fake_records(folder):
    for corner in ("typical", "slow_hot"):
        place = folder / corner
        place.mkdir(parents=True)
        summary = {"eye": {"figures": {"eye": 450.0}, "wrapper": f"build/model/{corner}/rx_afe_model.sp"},
                   "runs": {"figures": {"reopen_110mv": 0.3}}}
        (place / "summary.json").write_text(json.dumps(summary))
        offsets = np.linspace(-PERIOD, PERIOD, 9)
        np.savez(place / "eye.npz", density_offset=offsets, density_edges=np.linspace(-0.3, 0.3, 11),
                 density=np.ones((9, 10), dtype=np.uint32), bathtub_offset=offsets,
                 bathtub_log10_ber=-40 * np.cos(offsets / PERIOD * np.pi / 2))
        np.savez(place / "runs.npz", window_time=np.linspace(0, 2e-6, 50), window_eye=np.linspace(-0.4, 0.45, 50))


def test_plot_records_writes_the_pictures(tmp_path):
    fake_records(tmp_path / "records")
    written = model_records.plot_records(tmp_path / "records", tmp_path / "doc")
    names = sorted(path.name for path in written)
    assert names == ["model_bathtub.png", "model_eye_slow_hot.png", "model_eye_typical.png",
                     "model_loss_of_light.png"]
    assert all(path.stat().st_size > 1000 for path in written)


def test_plot_records_refuses_a_failed_section(tmp_path):
    fake_records(tmp_path / "records")
    (tmp_path / "records/slow_hot/summary.json").write_text(json.dumps({"eye": {"status": "failed"}}))
    with pytest.raises(RecordError, match="no measured eye"):
        model_records.plot_records(tmp_path / "records", tmp_path / "doc")
