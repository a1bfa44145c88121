"""PRBS7 stimulus"""

import pytest

import prbs7


def test_period_and_balance():
    bits = prbs7.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert all(bits[start:start + 127] != bits[:127] for start in range(1, 127))


def test_longest_runs():
    text = "".join(map(str, prbs7.prbs7(127 * 2)))
    assert "1" * 7 in text and "1" * 8 not in text
    assert "0" * 6 in text and "0" * 7 not in text


def test_points_start_on_the_mean_and_follow_the_bits():
    period, edge = 1 / 6e9, 35e-12
    points = prbs7.pwl_points([1, 1, 0], period, edge, 20e-6, 220e-6)
    assert points[0] == (0.0, pytest.approx(120e-6))
    assert points[1] == (pytest.approx(period), pytest.approx(120e-6))
    assert points[2] == (pytest.approx(period + edge / 0.6), 220e-6)
    assert points[3] == (pytest.approx(3 * period), 220e-6)
    assert points[4] == (pytest.approx(3 * period + edge / 0.6), 20e-6)
    assert points[-1][1] == 20e-6


def test_times_rise():
    points = prbs7.pwl_points(prbs7.prbs7(300), 1 / 6e9, 35e-12, 20e-6, 220e-6)
    assert all(later[0] > earlier[0] for earlier, later in zip(points, points[1:]))
