"""Eye measurement"""

import numpy as np
import pytest

import eye
import prbs7

RATE = 6e9
PERIOD = 1 / RATE
RAMP = 35e-12 / 0.6
HEADER = "time vdiff iin vsupply isupply"


def nrz(time, bits, delay, low, high):
    """Linear-edged NRZ of bits, bit k starting at (k + 1) periods plus delay."""
    levels = np.array([high if bit else low for bit in bits])
    index = np.clip(((time - delay) // PERIOD).astype(int) - 1, 0, len(bits) - 1)
    previous = levels[np.clip(index - 1, 0, len(bits) - 1)]
    into = (time - delay) - (index + 1) * PERIOD
    share = np.clip(into / RAMP, 0, 1)
    return previous + (levels[index] - previous) * share


def record(amplitude=0.2, delay=0.3e-9, polarity=1, bits=300, current=5e-3):
    pattern = prbs7.prbs7(bits)
    time = np.arange(0, (bits + 1) * PERIOD, 1e-12)
    signal = polarity * nrz(time, pattern, delay, -amplitude / 2, amplitude / 2)
    light = nrz(time, pattern, 0, 20e-6, 220e-6)
    return {"time": time, "vdiff": signal, "iin": light, "vsupply": np.full_like(time, 1.2),
            "isupply": np.full_like(time, current)}, pattern


def write(path, rec):
    data = np.column_stack([rec[name] for name in HEADER.split()])
    np.savetxt(path, data, header=HEADER, comments="")
    return str(path)


def run(rec, **keywords):
    options = dict(rate=RATE, start=2e-9, bits_wanted=254, latency_max=1e-9, steps=385)
    options.update(keywords)
    return eye.measure(rec, **options)


def test_known_opening():
    figures = run(record(amplitude=0.2)[0])
    assert figures["eye"] == pytest.approx(200, abs=0.5)
    assert figures["eye_bits"] == 254


def test_half_amplitude_is_half_the_eye():
    assert run(record(amplitude=0.1)[0])["eye"] == pytest.approx(100, abs=0.5)


def test_latency_found():
    figures = run(record(delay=0.43e-9)[0])
    half = PERIOD / 2 * 1e12
    assert 430 - half + RAMP * 1e12 - 3 <= figures["latency_ps"] <= 430 + half + 3


def test_swapped_polarity_is_negative():
    assert run(record(polarity=-1)[0])["eye"] < -150


def degrade(rec, pattern, bit_index, shift, delay=0.3e-9):
    # Shift from the middle of the bit before to the middle of the bit after,
    # so that no sampling phase escapes it.
    start = (bit_index + 0.5) * PERIOD + delay
    inside = (rec["time"] >= start) & (rec["time"] < start + 2 * PERIOD)
    rec["vdiff"][inside] += shift
    return pattern[bit_index]


@pytest.mark.parametrize("early, late", [(40, 200), (200, 40)])
def test_low_one_counts_wherever_it_lies(early, late):
    rec, pattern = record()
    ones = [index for index in range(30, 250) if pattern[index]]
    first, second = ones[early % len(ones)], ones[late % len(ones)]
    degrade(rec, pattern, first, -0.03)
    degrade(rec, pattern, second, -0.01)
    assert run(rec)["eye"] == pytest.approx(170, abs=0.5)


@pytest.mark.parametrize("early, late", [(40, 200), (200, 40)])
def test_high_zero_counts_wherever_it_lies(early, late):
    rec, pattern = record()
    zeros = [index for index in range(30, 250) if not pattern[index]]
    degrade(rec, pattern, zeros[early % len(zeros)], 0.05)
    degrade(rec, pattern, zeros[late % len(zeros)], 0.02)
    assert run(rec)["eye"] == pytest.approx(150, abs=0.5)


def test_power_is_mean_current_times_vdd():
    rec, _ = record(current=5e-3)
    assert run(rec)["power"] == pytest.approx(6.0, rel=1e-3)


def test_power_ignores_the_settling_window():
    rec, _ = record(current=5e-3)
    rec["isupply"][rec["time"] < 1.5e-9] = 50e-3
    assert run(rec)["power"] == pytest.approx(6.0, rel=1e-3)


def test_file_round_trip(tmp_path, capsys):
    rec, _ = record()
    assert eye.main([write(tmp_path / "eye.txt", rec)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["eye"]) == pytest.approx(200, abs=0.5)
    assert float(printed["power"]) == pytest.approx(6.0, rel=1e-3)


def test_missing_file_fails(tmp_path, capsys):
    assert eye.main([str(tmp_path / "absent.txt")]) == 1
    assert "no transient record" in capsys.readouterr().err


def test_missing_column_fails(tmp_path, capsys):
    path = tmp_path / "eye.txt"
    path.write_text("time vdiff iin vsupply\n0 0 0 1.2\n")
    assert eye.main([str(path)]) == 1
    assert "lacks isupply" in capsys.readouterr().err


def test_garbled_row_fails(tmp_path, capsys):
    rec, _ = record()
    path = write(tmp_path / "eye.txt", rec)
    with open(path, "a") as handle:
        handle.write("4.6e-08 nonsense 0 1.2 0.005\n")
    assert eye.main([path]) == 1
    assert "unreadable row" in capsys.readouterr().err


def test_short_record_fails():
    with pytest.raises(eye.RecordError, match="only"):
        run(record(bits=200)[0])


def test_reverse_supply_current_fails():
    with pytest.raises(eye.RecordError, match="not drawn"):
        run(record(current=-5e-3)[0])


def test_repeated_times_are_merged():
    rec, _ = record()
    for name in rec:
        rec[name] = np.insert(rec[name], 5000, rec[name][5000])
    assert run(rec)["eye"] == pytest.approx(200, abs=0.5)


def test_time_running_backwards_fails(tmp_path, capsys):
    rec, _ = record()
    rec["time"][100] = rec["time"][98]
    assert eye.main([write(tmp_path / "eye.txt", rec)]) == 1
    assert "runs backwards" in capsys.readouterr().err
