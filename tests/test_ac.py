"""AC transimpedance figures"""

import numpy as np
import pytest

import ac

FREQUENCY = np.logspace(3, np.log10(20e9), 731)


def response(gain=2000.0, corner=1e6, natural=5e9, quality=1 / np.sqrt(2)):
    s = 2j * np.pi * FREQUENCY
    wn = 2 * np.pi * natural
    high_pass = s / (s + 2 * np.pi * corner)
    low_pass = wn ** 2 / (s ** 2 + s * wn / quality + wn ** 2)
    return np.abs(gain * high_pass * low_pass)


def figures(magnitude):
    return ac.measure(FREQUENCY, 20 * np.log10(magnitude))


def test_butterworth_corners():
    result = figures(response())
    assert result["zt_100m"] == pytest.approx(66.02, abs=0.01)
    assert result["bw"] == pytest.approx(5.0, rel=0.01)
    assert result["hp_corner"] == pytest.approx(1.0, rel=0.01)
    assert result["peaking"] == pytest.approx(0.0, abs=0.01)


def test_half_gain_is_six_db_lower():
    assert figures(response(gain=1000.0))["zt_100m"] == pytest.approx(60.0, abs=0.01)


def test_known_peaking():
    quality = 1.0
    expected = 20 * np.log10(quality / np.sqrt(1 - 1 / (4 * quality ** 2)))
    result = figures(response(quality=quality))
    assert result["peaking"] == pytest.approx(expected, abs=0.02)
    assert result["bw"] > 5.0


def test_low_frequency_rise_counts_as_peaking():
    # 2 dB resonant rise at 5 MHz, flat above 100 MHz
    s = 2j * np.pi * FREQUENCY
    wn = 2 * np.pi * 5e6
    rise = 10 ** (2 / 20)
    shelf = (s ** 2 + s * wn / 2.0 + wn ** 2) / (s ** 2 + s * wn / (2.0 * rise) + wn ** 2)
    result = figures(response(corner=1e4) * np.abs(shelf))
    assert result["zt_100m"] == pytest.approx(66.02, abs=0.05)
    assert result["peaking"] == pytest.approx(2.0, abs=0.1)
    assert figures(response())["peaking"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("corner", [0.3e6, 3e6])
def test_low_corner_tracks(corner):
    assert figures(response(corner=corner))["hp_corner"] == pytest.approx(corner / 1e6, rel=0.01)


def test_no_high_pass_leaves_the_corner_out(capsys, tmp_path):
    magnitude = response(corner=1e-3)
    path = tmp_path / "ac.txt"
    np.savetxt(path, np.column_stack([FREQUENCY, magnitude, np.zeros_like(FREQUENCY)]), header="frequency zt phase", comments="")
    assert ac.main([str(path)]) == 0
    captured = capsys.readouterr()
    assert "hp_corner" not in captured.out and "bw = " in captured.out
    assert "hp_corner is not reported" in captured.err


def test_missing_file_fails(tmp_path, capsys):
    assert ac.main([str(tmp_path / "absent.txt")]) == 1
    assert "no AC record" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "ac.txt"
    path.write_text("frequency zt phase\n1e3 2000 0\n1e4 bad 0\n")
    assert ac.main([str(path)]) == 1
    assert "unreadable row" in capsys.readouterr().err


def test_missing_column_fails(tmp_path, capsys):
    path = tmp_path / "ac.txt"
    path.write_text("frequency phase\n1e3 0\n")
    assert ac.main([str(path)]) == 1
    assert "lacks zt" in capsys.readouterr().err


def test_columns_are_read_by_name(tmp_path):
    path = tmp_path / "ac.txt"
    np.savetxt(path, np.column_stack([np.zeros_like(FREQUENCY), response(), FREQUENCY]), header="phase zt frequency", comments="")
    frequency, level = ac.read_sweep(str(path))
    assert ac.measure(frequency, level)["zt_100m"] == pytest.approx(66.02, abs=0.01)
