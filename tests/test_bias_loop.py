"""Bias loop bench"""

import math

import numpy as np
import pytest

import bias_loop
import loop_gain
from loop_gain import LoopError

NETLIST = """\
.subckt body_bias vtune vbp vbn vdd vss
xrs sense vss vss rppd w=1.5u l=104u b=0
xma d1 ref tail vss sg13_lv_nmos w=4u l=0.5u
xmb d2 sense tail vss sg13_lv_nmos w=4u l=0.5u
xrt1 ra rf1 vss rsil w=0.5u l=22.2u b=0
xmts1 r1 vtune rf1 vss sg13_lv_nmos w=2u l=0.13u
xmts2 rb vtune rf2 vss sg13_lv_nmos w=2u l=0.13u
xmea e1 ra t2 vss sg13_lv_nmos w=8u l=1u
xmef u f1 vss vss sg13_lv_nmos w=2u l=2u
xmlev vtune u vss vss sg13_lv_nmos w=1u l=1u
xclamp vtune por vss vss sg13_lv_nmos w=1u l=0.13u
xmvx vo va vt vss sg13_lv_nmos w=2u l=1u
xmvy vg ref vt vss sg13_lv_nmos w=2u l=1u
xmvs va vg vdd vdd sg13_lv_pmos w=2u l=1u
xrv va vss vss rhigh w=0.5u l=57.4u b=0
.ends body_bias
.subckt rx_afe pd outp outn vdd vss
xbias vtune vbp vbn vdd vss body_bias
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
def test_injection_reaches_a_rising_target(target):
    current, state = bias_loop.find_injection(sigmoid, target, (-100e-6, 100e-6), tolerance=0.005)
    assert state == pytest.approx(target, abs=0.005)
    assert sigmoid(current) == pytest.approx(state)
    assert (current > 0) == (target > 0.35)


@pytest.mark.parametrize("target", [0.1, 0.25, 0.6])
def test_injection_reaches_a_falling_target(target):
    # a well loop whose forward bias falls as current flows into its sense node
    falling = lambda current: sigmoid(-current)
    current, state = bias_loop.find_injection(falling, target, (-100e-6, 100e-6), direction=-1, tolerance=0.005)
    assert state == pytest.approx(target, abs=0.005)
    assert (current < 0) == (target > 0.35)


def test_target_outside_the_range_fails():
    with pytest.raises(LoopError, match="bracket"):
        bias_loop.find_injection(sigmoid, 0.8, (-100e-6, 100e-6))


@pytest.mark.parametrize("direction", [1, -1])
def test_state_against_its_direction_is_a_wrong_sign(direction):
    state = lambda current: sigmoid(-direction * current)
    with pytest.raises(bias_loop.WrongSign, match="as the current into the break rises"):
        bias_loop.find_injection(state, 0.35, (-100e-6, 100e-6), direction=direction)


def test_direction_must_be_a_sign():
    with pytest.raises(ValueError):
        bias_loop.find_injection(sigmoid, 0.35, (-100e-6, 100e-6), direction=2)


def test_loops_move_their_own_sides():
    assert bias_loop.WELL.direction == -1
    assert bias_loop.SHUNT.direction == 1
    assert bias_loop.WELL.target == pytest.approx(0.25)
    assert 0.5 < bias_loop.SHUNT.target < 1.0


def test_replica_resistance_is_drop_over_current():
    assert bias_loop.resistance({"drop": 0.081, "replica": 12.5e-6}) == pytest.approx(6480.0)
    with pytest.raises(LoopError, match="carries"):
        bias_loop.resistance({"drop": 0.081, "replica": 0.0})
    with pytest.raises(LoopError, match="carries"):
        bias_loop.resistance({"drop": -0.081, "replica": -12.5e-6})


@pytest.mark.parametrize("order", [("well", "shunt_alone"), ("shunt_alone", "well")])
def test_worst_margin_is_the_lowest_in_either_order(order):
    values = {"well": 94.6, "shunt_alone": 71.2}
    figures = {name: {"pm": values[name]} for name in order}
    assert bias_loop.worst(figures) == ("shunt_alone", 71.2)


def test_worst_of_nothing_fails():
    with pytest.raises(LoopError, match="no loop"):
        bias_loop.worst({})


def test_figures_are_read_and_a_missing_or_garbled_one_fails():
    assert bias_loop.read_figure("forward_n = 0.25\nforward_p = 0.3\n", "forward_p") == 0.3
    with pytest.raises(LoopError, match="no forward_n"):
        bias_loop.read_figure("forward_p = 0.3\n", "forward_n")
    with pytest.raises(LoopError, match="not a number"):
        bias_loop.read_figure("forward_n = 0.2V5\n", "forward_n")


def test_well_deck_carries_the_injection_on_the_driving_side():
    loop = loop_gain.parse_loop(bias_loop.WELL.text())
    top = loop_gain.fixture_lines(loop_gain.MEAN_PHOTOCURRENT)
    deck = loop_gain.build_deck(loop, NETLIST, top, None, (10, 1, 1e9), -8.125e-6)
    assert f"{loop_gain.CURRENT_SOURCE} 0 {loop_gain.DRIVE_NET} dc -8.125000e-06 ac 0" in deck
    assert "xmb d2 brk_load tail vss" in deck
    assert "xma d1 ref tail vss" in deck


def test_shunt_break_moves_only_the_level_stage_gate():
    loop = loop_gain.parse_loop(bias_loop.SHUNT.text())
    top = loop_gain.fixture_lines(loop_gain.MEAN_PHOTOCURRENT)
    deck = loop_gain.build_deck(loop, NETLIST, top, None, (10, 1, 1e9), 2.5e-7)
    assert "xmlev vtune brk_load vss vss" in deck
    assert "xmef u f1 vss vss" in deck
    assert "xmts1 r1 vtune rf1 vss" in deck
    assert f"{loop_gain.CURRENT_SOURCE} 0 {loop_gain.DRIVE_NET} dc 2.500000e-07 ac 0" in deck


def test_target_break_moves_only_the_regulator_input():
    loop = loop_gain.parse_loop(bias_loop.TARGET)
    assert (loop.name, loop.net, loop.hold_net) == ("target", "va", None)
    top = loop_gain.fixture_lines(loop_gain.MEAN_PHOTOCURRENT)
    deck = loop_gain.build_deck(loop, NETLIST, top, None, (10, 1, 1e9))
    assert "xmvx vo brk_load vt vss" in deck
    assert "xmvs va vg vdd vdd" in deck
    assert "xrv va vss vss rhigh" in deck
    assert "xmvy vg ref vt vss" in deck
    assert f"{loop_gain.CURRENT_SOURCE} 0 {loop_gain.DRIVE_NET} dc 0.000000e+00 ac 0" in deck


def test_regulating_loop_keeps_its_margin():
    entry = {"pm": 18.7, "fc": 6.4e7, "gain_db": 43.0}
    assert bias_loop.regulating("target", entry, np.array([141.0 + 0j, 0.1 - 0.5j])) is entry


@pytest.mark.parametrize("gain_db, fc", [(3.0, 2e5), (-20.0, None)])
def test_regulator_without_gain_fails(gain_db, fc):
    entry = {"pm": 180.0 if fc is None else 120.0, "fc": fc, "gain_db": gain_db}
    with pytest.raises(LoopError, match="sits at a limit"):
        bias_loop.regulating("target", entry, np.array([10 ** (gain_db / 20) + 0j, 0.01 + 0j]))


def test_regulator_of_the_wrong_sign_fails_as_a_figure():
    entry = {"pm": -180.0, "fc": None, "gain_db": -3.0}
    assert bias_loop.regulating("target", entry, np.array([-0.7 + 0j, -0.1 + 0j]))["pm"] == -180.0


def test_loop_alone_holds_the_other_one_open():
    well = loop_gain.parse_loop(bias_loop.WELL.text(bias_loop.SHUNT))
    shunt = loop_gain.parse_loop(bias_loop.SHUNT.text(bias_loop.WELL))
    assert (well.name, well.net, well.hold_net) == ("well_alone", "sense", "u")
    assert (shunt.name, shunt.net, shunt.hold_net) == ("shunt_alone", "u", "sense")
    top = loop_gain.fixture_lines(loop_gain.MEAN_PHOTOCURRENT)
    deck = loop_gain.build_deck(well, NETLIST, top, None, (10, 1, 1e9))
    assert "xmb d2 brk_load tail vss" in deck
    assert "xmlev vtune brk_hold vss vss" in deck
    assert "lbrk_hold u brk_hold 1" in deck


@pytest.mark.parametrize("spec", [bias_loop.WELL, bias_loop.SHUNT])
def test_a_loop_held_at_a_rail_is_moved_whatever_its_sign(spec):
    # the wells at zero bias gave -135 dB at fast_cold, the shunts held off -144.9 dB
    for gain_db, real in ((-135.0, -1.8e-7), (-144.9, -5.7e-8)):
        entry = {"pm": -180.0, "fc": None, "gain_db": gain_db}
        assert bias_loop.at_limit(entry, np.array([real + 0j, -1e-8 + 0j]), floor_db=spec.sign_floor_db)


@pytest.mark.parametrize("spec", [bias_loop.WELL, bias_loop.SHUNT])
def test_a_wrong_sign_above_the_floor_is_not_moved(spec):
    entry = {"pm": -180.0, "fc": None, "gain_db": -20.0}
    assert not bias_loop.at_limit(entry, np.array([-0.1 + 0j, -0.05 + 0j]), floor_db=spec.sign_floor_db)


@pytest.mark.parametrize("spec, error, limit", [
    (bias_loop.WELL, -0.170, "junction"), (bias_loop.WELL, 0.466, "rail"),
    (bias_loop.SHUNT, -0.0216, "sink"), (bias_loop.SHUNT, 0.004, "top")])
def test_limit_follows_the_sign_of_the_amplifier_input(spec, error, limit):
    assert bias_loop.limit_of(spec, error) == limit
    assert limit in bias_loop.LIMITS


@pytest.mark.parametrize("error", [0.0, float("nan")])
def test_an_amplifier_input_without_a_sign_fails(error):
    with pytest.raises(LoopError, match="limit can't be told"):
        bias_loop.limit_of(bias_loop.WELL, error)


def test_well_loop_is_moved_on_the_more_forward_well():
    assert bias_loop.WELL.state == "forward"
    assert bias_loop.WELL.error == "well_error"
    assert bias_loop.SHUNT.error == "shunt_error"
    assert "echo \"well_error = $&well_error\"" in bias_loop.OPERATING_POINT
    assert "echo \"shunt_error = $&shunt_error\"" in bias_loop.OPERATING_POINT


@pytest.mark.parametrize("rest_n, rest_p, stuck", [
    (0.0, 0.0117, []),
    (0.001, 0.113, ["n-well stays 0.113"]),
    (0.113, 0.001, ["p-well stays 0.113"]),
    (0.08, 0.125, ["p-well stays 0.080", "n-well stays 0.125"])])
def test_a_well_left_forward_with_the_amplifier_off_is_named(rest_n, rest_p, stuck):
    found = bias_loop.stuck_wells({"forward_n": rest_n, "forward_p": rest_p})
    assert len(found) == len(stuck)
    for text, part in zip(found, stuck):
        assert part in text


def test_shunt_rest_tells_off_from_partly_on():
    assert bias_loop.shunt_rest(1.0) == "the shunts rest off"
    assert bias_loop.shunt_rest(0.995) == "the shunts rest off"
    assert "partly on" in bias_loop.shunt_rest(0.97)
    for ratio in (0.0, 1.2, float("nan")):
        with pytest.raises(LoopError, match="at the rest"):
            bias_loop.shunt_rest(ratio)


@pytest.mark.parametrize("regulates, limit, expected", [
    (True, None, ["well_regulates = 1", "well_at_junction = 0", "well_at_rail = 0"]),
    (False, "junction", ["well_regulates = 0", "well_at_junction = 1", "well_at_rail = 0"]),
    (False, "rail", ["well_regulates = 0", "well_at_junction = 0", "well_at_rail = 1"])])
def test_state_figures_name_the_limit(capsys, regulates, limit, expected):
    bias_loop.report_state(bias_loop.WELL, regulates, limit)
    assert capsys.readouterr().out.splitlines() == expected


@pytest.mark.parametrize("top, target", [(0.5, 0.9), (0.88, 0.94), (0.97, 0.985)])
def test_shunt_target_is_half_way_to_the_top_and_never_deeper_than_the_floor(top, target):
    assert bias_loop.shunt_target(top, 0.9) == pytest.approx(target)


def test_shunts_that_cannot_move_the_replica_give_no_target():
    assert bias_loop.shunt_target(0.995, 0.9) is None
    assert bias_loop.shunt_target(1.01, 0.9) is None


@pytest.mark.parametrize("top", [0.0, -0.5, 1.3, float("nan")])
def test_impossible_replica_ratio_fails(top):
    with pytest.raises(LoopError, match="shunt-off resistance"):
        bias_loop.shunt_target(top, 0.9)
