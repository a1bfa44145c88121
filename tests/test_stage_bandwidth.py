"""Own bandwidth and gain of each stage"""

import numpy as np
import pytest
from scipy.optimize import brentq

import stage_bandwidth

FREQUENCY = np.logspace(6, np.log10(20e9), 831)

# TIA in ohm, then the voltage gain of each stage, and each stage's own first-order corner
GAINS = (1100.0, 2.0, 3.0, 0.2, 1.5)
CORNERS = (4.1e9, 3.7e9, 4.4e9, 6.5e9, 5.6e9)


def chain(gains=GAINS, corners=CORNERS):
    """Magnitude at each stage's output, each stage a first-order low-pass on the one before."""
    s = 2j * np.pi * FREQUENCY
    response = np.ones_like(s)
    columns = {"frequency": FREQUENCY}
    for name, gain, corner in zip(stage_bandwidth.STAGES, gains, corners):
        response = response * gain / (1 + s / (2 * np.pi * corner))
        columns[name] = np.abs(response)
    return columns


def write(path, columns, order=None):
    names = order or list(columns)
    np.savetxt(path, np.column_stack([columns[name] for name in names]), header=" ".join(names), comments="")


def test_each_stage_gives_its_own_corner_and_gain():
    figures = stage_bandwidth.measure(chain())
    for name, gain, corner in zip(stage_bandwidth.STAGES, GAINS, CORNERS):
        assert figures[f"bw_{name}"] == pytest.approx(corner / 1e9, rel=0.01)
        assert figures[f"gain_{name}"] == pytest.approx(20 * np.log10(gain), abs=0.05)


def test_whole_chain_gives_its_own_corner():
    def loss(frequency):
        return sum(10 * np.log10(1 + (frequency / corner) ** 2) for corner in CORNERS) - 3.0

    expected = brentq(loss, 1e8, min(CORNERS))
    figures = stage_bandwidth.measure(chain())
    assert figures["zt_100m"] == pytest.approx(20 * np.log10(np.prod(GAINS)), abs=0.1)
    assert figures["bw"] == pytest.approx(expected / 1e9, rel=0.01)


def test_swapped_stages_swap_their_figures():
    corners = (CORNERS[1], CORNERS[0]) + CORNERS[2:]
    figures = stage_bandwidth.measure(chain(corners=corners))
    assert figures["bw_tia"] == pytest.approx(3.7, rel=0.01)
    assert figures["bw_ch1"] == pytest.approx(4.1, rel=0.01)


def test_attenuating_stage_has_a_negative_gain():
    assert stage_bandwidth.measure(chain())["gain_ch3"] == pytest.approx(-13.98, abs=0.05)


def test_columns_are_read_by_name(tmp_path):
    path = tmp_path / "stage.txt"
    columns = chain()
    write(path, columns, ["buffer", "ch3", "frequency", "tia", "ch2", "ch1"])
    assert stage_bandwidth.main([str(path)]) == 0
    figures = stage_bandwidth.measure(stage_bandwidth.read_stages(str(path)))
    assert figures["bw_ch1"] == pytest.approx(3.7, rel=0.01)


def test_missing_file_fails(tmp_path, capsys):
    assert stage_bandwidth.main([str(tmp_path / "absent.txt")]) == 1
    assert "no stage record" in capsys.readouterr().err


def test_missing_column_fails(tmp_path, capsys):
    columns = chain()
    del columns["ch2"]
    path = tmp_path / "stage.txt"
    write(path, columns)
    assert stage_bandwidth.main([str(path)]) == 1
    assert "lacks ch2" in capsys.readouterr().err


def test_garbled_row_fails(tmp_path, capsys):
    path = tmp_path / "stage.txt"
    path.write_text("frequency tia ch1 ch2 ch3 buffer\n1e6 1 1 1 1 1\n1e7 1 x 1 1 1\n")
    assert stage_bandwidth.main([str(path)]) == 1
    assert "unreadable row" in capsys.readouterr().err


def test_zero_magnitude_fails(tmp_path, capsys):
    columns = chain()
    columns["ch3"][5] = 0.0
    path = tmp_path / "stage.txt"
    write(path, columns)
    assert stage_bandwidth.main([str(path)]) == 1
    assert "ch3 is not positive" in capsys.readouterr().err


def test_stage_that_never_falls_fails(tmp_path, capsys):
    corners = CORNERS[:4] + (1e12,)
    path = tmp_path / "stage.txt"
    write(path, chain(corners=corners))
    assert stage_bandwidth.main([str(path)]) == 1
    assert "never falls 3 dB" in capsys.readouterr().err
