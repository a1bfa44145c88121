"""Body-bias loop bench"""

import math

import numpy as np
import pytest

import bias_loop
import loop_gain
from loop_gain import LoopError

NETLIST = """\
.subckt body_bias vbp vbn vdd vss
xrs vdd sense vss rppd w=0.5u l=10u b=0
xma d1 sense tail vss sg13_lv_nmos w=4u l=0.5u
.ends body_bias
.subckt rx_afe pd outp outn vdd vss
xbias vbp vbn vdd vss body_bias
.ends rx_afe
"""


def sigmoid(current):
    return 0.7 / (1 + math.exp(-current / 5e-6))


def test_right_sign_below_unity_is_at_a_limit():
    entry = {"pm": 180.0, "fc": None, "gain_db": -15.0}
    assert bias_loop.at_limit(entry, np.array([0.18 + 0j, 0.1 - 0.05j]))


def test_crossing_loop_is_not_moved():
    entry = {"pm": 110.0, "fc": 1e5, "gain_db": 9.0}
    assert not bias_loop.at_limit(entry, np.array([2.8 + 0j, 0.1 - 0.5j]))


@pytest.mark.parametrize("gain_db, moved", [(0.03, True), (5.9, True), (6.1, False), (23.0, False)])
def test_loop_just_above_unity_is_at_a_limit(gain_db, moved):
    entry = {"pm": 175.0, "fc": 1.3e4, "gain_db": gain_db}
    assert bias_loop.at_limit(entry, np.array([10 ** (gain_db / 20) + 0j, 0.5 - 0.5j])) == moved


def test_wrong_sign_is_never_moved():
    entry = {"pm": -180.0, "fc": None, "gain_db": -100.0}
    assert not bias_loop.at_limit(entry, np.array([-1e-5 + 0j, -1e-6 + 0j]))


@pytest.mark.parametrize("real", [1e-10, -1e-10, 0.0])
def test_gain_below_the_sign_floor_is_moved(real):
    entry = {"pm": -180.0, "fc": None, "gain_db": -200.0}
    assert bias_loop.at_limit(entry, np.array([real + 0j, 1e-11 + 0j]))


@pytest.mark.parametrize("target", [0.1, 0.25, 0.6])
def test_injection_reaches_the_target(target):
    current, forward = bias_loop.find_injection(sigmoid, target=target, tolerance=0.005)
    assert forward == pytest.approx(target, abs=0.005)
    assert sigmoid(current) == pytest.approx(forward)
    assert (current > 0) == (target > 0.35)


def test_target_outside_the_range_fails():
    with pytest.raises(LoopError, match="bracket"):
        bias_loop.find_injection(sigmoid, target=0.8)


def test_falling_bias_is_a_wrong_sign():
    with pytest.raises(bias_loop.WrongSign, match="falls"):
        bias_loop.find_injection(lambda current: sigmoid(-current))


def test_figures_are_read_and_a_missing_or_garbled_one_fails():
    assert bias_loop.read_figure("forward_n = 0.25\nforward_p = 0.3\n", "forward_p") == 0.3
    with pytest.raises(LoopError, match="no forward_n"):
        bias_loop.read_figure("forward_p = 0.3\n", "forward_n")
    with pytest.raises(LoopError, match="not a number"):
        bias_loop.read_figure("forward_n = 0.2V5\n", "forward_n")


def test_deck_carries_the_injection_on_the_driving_side():
    loop = loop_gain.parse_loop(bias_loop.BREAK)
    top = loop_gain.fixture_lines(loop_gain.MEAN_PHOTOCURRENT)
    deck = loop_gain.build_deck(loop, NETLIST, top, None, (10, 1, 1e9), -8.125e-6)
    assert f"{loop_gain.CURRENT_SOURCE} 0 {loop_gain.DRIVE_NET} dc -8.125000e-06 ac 0" in deck
    assert "xma d1 brk_load tail vss" in deck
    plain = loop_gain.build_deck(loop, NETLIST, top, None, (10, 1, 1e9))
    assert f"{loop_gain.CURRENT_SOURCE} 0 {loop_gain.DRIVE_NET} dc 0.000000e+00 ac 0" in plain
