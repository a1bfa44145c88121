"""Loop-gain measurement"""

import math
import re
import shutil
import subprocess

import numpy as np
import pytest

import loop_gain
from loop_gain import LoopError

FREQUENCY = np.logspace(0, 11, 441)

SMALL_NETLIST = """\
.subckt half in out vdd vss
xmn1 in out sn vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp1 in out sp vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
xrfb out x vss rppd w=0.5u l=2u b=0
xinv x in vdd vss inverter
.ends half
.subckt inverter a y vdd vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u
.ends inverter
.subckt pair pd vcan tiap tian vdd vss
xsig pd tiap vdd vss half
xref ref tian vdd vss half
.ends pair
.subckt rx_afe pd outp outn vdd vss
xtia pd vcan tiap tian vdd vss pair
xcan vcan vss cparasitic c=5f
.ends rx_afe
"""
TOP = "xdut pd outp outn vdd 0 rx_afe\n"


def two_pole(gain, first, second, frequency=FREQUENCY):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def analytic_margin(gain, first, second):
    """Crossover and phase margin of gain / ((1 + jf/f1)(1 + jf/f2))."""
    b = first ** -2 + second ** -2
    c = (first * second) ** -2
    square = (-b + math.sqrt(b * b + 4 * c * (gain ** 2 - 1))) / (2 * c)
    crossover = math.sqrt(square)
    return crossover, 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second))


def injection_runs(transconductance, driver_resistance, load_resistance):
    """Node voltages and source current of both runs for a transconductor loop broken at its output.

    The transconductor drives the break node through its own resistance and is controlled by the
    voltage on the load side, which is loaded by its own resistance.
    """
    tv = transconductance * driver_resistance + driver_resistance / load_resistance
    ti = transconductance * load_resistance + load_resistance / driver_resistance
    load = 1 / (1 + tv)
    drive = -tv * load
    source_current = -1 / (1 + ti)
    return drive, load, source_current


def test_parse_loop():
    loop = loop_gain.parse_loop("avcf=xtia.xsig:out:xmn1.1,xmp1.1")
    assert loop.name == "avcf"
    assert loop.path == ("xtia", "xsig")
    assert loop.net == "out"
    assert loop.terminals == (("xmn1", 1), ("xmp1", 1))
    top = loop_gain.parse_loop("cancel=:vcan:xtia.1")
    assert top.path == () and top.terminals == (("xtia", 1),)


@pytest.mark.parametrize("text", [
    "cancel", "cancel=:vcan", "cancel=:vcan:xtia", "cancel=:vcan:xtia.one", "=:vcan:xtia.1",
    "cancel=mtia:vcan:xtia.1", "cancel=:vcan:xtia.1,", "cancel=:vcan:xtia.1:extra",
])
def test_garbled_argument_fails(text):
    with pytest.raises(LoopError):
        loop_gain.parse_loop(text)


def test_parse_hold_clause():
    loop = loop_gain.parse_loop("gm3=xtia.xsig:out:xrfb.0@out:xmn1.1,xmp1.1")
    assert loop.net == "out" and loop.terminals == (("xrfb", 0),)
    assert loop.hold_net == "out"
    assert loop.hold_terminals == (("xmn1", 1), ("xmp1", 1))
    plain = loop_gain.parse_loop("avcf=xtia.xsig:out:xmn1.1")
    assert plain.hold_net is None and plain.hold_terminals == ()


@pytest.mark.parametrize("text", [
    "gm3=xtia.xsig:out:xrfb.0@", "gm3=xtia.xsig:out:xrfb.0@out", "gm3=xtia.xsig:out:xrfb.0@out:",
    "gm3=xtia.xsig:out:xrfb.0@:xmn1.1", "gm3=xtia.xsig:out:xrfb.0@out:xmn1", "gm3=xtia.xsig:out:xrfb.0@out:xmn1.1,",
    "gm3=xtia.xsig:out:xrfb.0@out:xmn1.1@in:xmn2.1", "gm3=xtia.xsig:out:xrfb.0@out.x:xmn1.1",
    "gm3=xtia.xsig:out:xrfb.0@out:xmn1.1:extra", "gm3=xtia.xsig:out@out:xmn1.1",
])
def test_garbled_hold_clause_fails(text):
    with pytest.raises(LoopError):
        loop_gain.parse_loop(text)


def test_held_instance_that_is_also_broken_fails():
    with pytest.raises(LoopError, match="xrfb cannot be both broken and held"):
        loop_gain.parse_loop("gm3=xtia.xsig:out:xrfb.0@x:xrfb.1")


def test_break_moves_only_the_named_terminals():
    loop = loop_gain.parse_loop("avcf=xtia.xsig:out:xmn1.1")
    netlist, top = loop_gain.break_loop(SMALL_NETLIST, TOP, loop)
    items = {item.name: item for item in loop_gain.split_netlist(netlist) if isinstance(item, loop_gain.Subckt)}

    broken = items["half_brk_avcf"]
    gates = {loop_gain.tokens(line)[0]: loop_gain.tokens(line)[2] for line in broken.body}
    assert gates["xmn1"] == "brk_load"
    assert gates["xmp1"] == "out"
    assert broken.header[2:] == ["in", "out", "vdd", "vss", "brk_drive", "brk_load"]
    assert "vbrk_short out brk_drive dc 0" in broken.body

    untouched = " ".join(items["half"].body)
    assert "brk_" not in untouched
    pair = {loop_gain.tokens(line)[0]: loop_gain.tokens(line) for line in items["pair_brk_avcf"].body}
    assert pair["xsig"][-1] == "half_brk_avcf" and pair["xsig"][-3:-1] == ["brk_drive", "brk_load"]
    assert pair["xref"][-1] == "half"
    assert items["pair"].body == ["xsig pd tiap vdd vss half", "xref ref tian vdd vss half"]
    assert top.split()[-3:] == ["loop_drive", "loop_load", "rx_afe_brk_avcf"]


def test_break_at_top_level_instance():
    loop = loop_gain.parse_loop("cancel=:vcan:xtia.1")
    netlist, _ = loop_gain.break_loop(SMALL_NETLIST, TOP, loop)
    items = {item.name: item for item in loop_gain.split_netlist(netlist) if isinstance(item, loop_gain.Subckt)}
    body = items["rx_afe_brk_cancel"].body
    assert body[0].split() == ["xtia", "pd", "brk_load", "tiap", "tian", "vdd", "vss", "pair"]
    assert "xcan vcan vss cparasitic c=5f" in body


@pytest.mark.parametrize("text, message", [
    ("avcf=xtia.xnone:out:xmn1.1", "no instance xnone"),
    ("avcf=xtia.xsig:nonet:xmn1.1", "no net nonet"),
    ("avcf=xtia.xsig:out:xmissing.1", "no instance xmissing"),
    ("avcf=xtia.xsig:out:xmn1.0", "is on in, not out"),
    ("avcf=xtia.xsig:out:xmn1.7", "no node 7"),
    ("inner=xtia.xsig:x:xrfb.1,xinv.0", "nothing is left on x"),
])
def test_break_with_wrong_names_fails(text, message):
    with pytest.raises(LoopError, match=message):
        loop_gain.break_loop(SMALL_NETLIST, TOP, loop_gain.parse_loop(text))


def test_hold_moves_the_held_terminals_to_an_ac_ground():
    loop = loop_gain.parse_loop("gm3=xtia.xsig:out:xrfb.0@out:xmn1.1,xmp1.1")
    netlist, _ = loop_gain.break_loop(SMALL_NETLIST, TOP, loop)
    items = {item.name: item for item in loop_gain.split_netlist(netlist) if isinstance(item, loop_gain.Subckt)}

    # check the break and the hold in the copy
    lines = {loop_gain.tokens(line)[0]: loop_gain.tokens(line) for line in items["half_brk_gm3"].body}
    assert lines["xrfb"][1:3] == ["brk_load", "x"]
    assert lines["xmn1"][1:4] == ["in", "brk_hold", "sn"]
    assert lines["xmp1"][1:4] == ["in", "brk_hold", "sp"]
    assert lines["lbrk_hold"] == ["lbrk_hold", "out", "brk_hold", "1"]
    assert lines["cbrk_hold"] == ["cbrk_hold", "brk_hold", "0", "1"]
    assert lines["vbrk_short"] == ["vbrk_short", "out", "brk_drive", "dc", "0"]
    assert "stability testbench copy only" in netlist

    # check that the product cells are untouched
    assert "hold" not in " ".join(items["half"].body)
    assert "hold" not in " ".join(items["pair"].body + items["rx_afe"].body)


def test_hold_names_do_not_clash():
    netlist = SMALL_NETLIST.replace("xinv x in vdd vss inverter", "xinv x in vdd vss inverter\n"
                                    "lbrk_hold x brk_hold 1n\ncbrk_hold brk_hold vss 1f")
    loop = loop_gain.parse_loop("gm3=xtia.xsig:out:xrfb.0@out:xmn1.1")
    text, _ = loop_gain.break_loop(netlist, TOP, loop)
    items = {item.name: item for item in loop_gain.split_netlist(text) if isinstance(item, loop_gain.Subckt)}
    body = items["half_brk_gm3"].body
    assert "lbrk_hold x brk_hold 1n" in body and "cbrk_hold brk_hold vss 1f" in body
    assert "lbrk_hold2 out brk_hold2 1" in body and "cbrk_hold2 brk_hold2 0 1" in body
    assert loop_gain.tokens(body[0])[2] == "brk_hold2"


@pytest.mark.parametrize("text, message", [
    ("gm3=xtia.xsig:out:xrfb.0@out:xmn1.0", "node 0 of xmn1 is on in, not the hold net out"),
    ("gm3=xtia.xsig:out:xrfb.0@out:xmn2.1", "no instance xmn2"),
    ("gm3=xtia.xsig:out:xrfb.0@nonet:xmn1.1", "no hold net nonet"),
])
def test_hold_with_wrong_names_fails(text, message):
    with pytest.raises(LoopError, match=message):
        loop_gain.break_loop(SMALL_NETLIST, TOP, loop_gain.parse_loop(text))


def test_parse_hold_path():
    top = loop_gain.parse_loop("avcf=xtia.xsig:out:xmn1.1,xmp1.1@:vcan:xtia.1")
    assert top.path == ("xtia", "xsig") and top.hold_path == ()
    assert top.hold_net == "vcan" and top.hold_terminals == (("xtia", 1),)
    inner = loop_gain.parse_loop("avcf=xtia.xsig:out:xmn1.1@XTIA:vcan:xmcan.1")
    assert inner.hold_path == ("xtia",) and inner.hold_terminals == (("xmcan", 1),)
    assert loop_gain.parse_loop("gm3=xtia.xsig:out:xrfb.0@in:xmn2.1").hold_path == ("xtia", "xsig")


@pytest.mark.parametrize("text", [
    "avcf=xtia.xsig:out:xmn1.1@mtia:vcan:xmcan.1", "avcf=xtia.xsig:out:xmn1.1@xtia.:vcan:xmcan.1",
    "avcf=xtia.xsig:out:xmn1.1@xtia:vcan:", "avcf=xtia.xsig:out:xmn1.1@xtia:vcan.1:xmcan.1",
    "avcf=xtia.xsig:out:xmn1.1@xtia:xsig:vcan:xmcan.1", "avcf=xtia.xsig:out:xmn1.1@xtia::xmcan.1",
])
def test_garbled_hold_path_fails(text):
    with pytest.raises(LoopError):
        loop_gain.parse_loop(text)


def test_same_instance_in_another_path_may_be_held():
    loop = loop_gain.parse_loop("inner=xtia.xsig:out:xmn1.1@xtia.xref:out:xmn1.1")
    assert loop.hold_path == ("xtia", "xref")
    with pytest.raises(LoopError, match="xrfb cannot be both broken and held"):
        loop_gain.parse_loop("gm3=xtia.xsig:out:xrfb.0@xtia.xsig:x:xrfb.1")


def subcircuits(netlist):
    return {item.name: item for item in loop_gain.split_netlist(netlist) if isinstance(item, loop_gain.Subckt)}


def test_hold_at_the_top_level_of_an_inner_break():
    loop = loop_gain.parse_loop("avcf=xtia.xsig:out:xmn1.1@:vcan:xtia.1")
    netlist, top = loop_gain.break_loop(SMALL_NETLIST, TOP, loop)
    items = subcircuits(netlist)

    # check the hold in the rx_afe copy that carries the break
    lines = {loop_gain.tokens(line)[0]: loop_gain.tokens(line) for line in items["rx_afe_brk_avcf"].body}
    assert lines["xtia"] == ["xtia", "pd", "brk_hold", "tiap", "tian", "vdd", "vss", "brk_drive", "brk_load",
                             "pair_brk_avcf"]
    assert lines["lbrk_hold"] == ["lbrk_hold", "vcan", "brk_hold", "1"]
    assert lines["cbrk_hold"] == ["cbrk_hold", "brk_hold", "0", "1"]
    assert lines["xcan"][1] == "vcan"

    # check that the break is where it was and nothing else holds
    half = {loop_gain.tokens(line)[0]: loop_gain.tokens(line) for line in items["half_brk_avcf"].body}
    assert half["xmn1"][2] == "brk_load" and "lbrk_hold" not in half
    assert "hold" not in " ".join(items["pair_brk_avcf"].body + items["rx_afe"].body)
    assert top.split()[-1] == "rx_afe_brk_avcf"


def test_hold_in_a_path_apart_from_the_break_copies_its_own_cells():
    loop = loop_gain.parse_loop("inner=xtia.xsig:out:xmn1.1@xtia.xref:out:xmp1.1")
    netlist, _ = loop_gain.break_loop(SMALL_NETLIST, TOP, loop)
    items = subcircuits(netlist)

    pair = {loop_gain.tokens(line)[0]: loop_gain.tokens(line) for line in items["pair_brk_inner"].body}
    assert pair["xsig"][-1] == "half_brk_inner"
    assert pair["xref"] == ["xref", "ref", "tian", "vdd", "vss", "half_hold_inner"]
    held = {loop_gain.tokens(line)[0]: loop_gain.tokens(line) for line in items["half_hold_inner"].body}
    assert items["half_hold_inner"].header == [".subckt", "half_hold_inner", "in", "out", "vdd", "vss"]
    assert held["xmp1"][2] == "brk_hold" and held["xmn1"][2] == "out"
    assert held["lbrk_hold"] == ["lbrk_hold", "out", "brk_hold", "1"]
    broken = {loop_gain.tokens(line)[0]: loop_gain.tokens(line) for line in items["half_brk_inner"].body}
    assert broken["xmn1"][2] == "brk_load" and broken["xmp1"][2] == "out" and "lbrk_hold" not in broken
    assert "hold" not in " ".join(items["half"].body) and "brk" not in " ".join(items["half"].body)


@pytest.mark.parametrize("text, message", [
    ("avcf=xtia.xsig:out:xmn1.1@xtia.xnone:out:xmn1.1", "no instance xnone"),
    ("avcf=xtia.xsig:out:xmn1.1@xtia:vcan:xsig.1", "node 1 of xsig is on tiap, not the hold net vcan"),
    ("avcf=xtia.xsig:out:xmn1.1@:nonet:xtia.1", "no hold net nonet in subcircuit rx_afe_brk_avcf"),
    ("avcf=xtia.xsig:out:xmn1.1@xtia.xsig.xmn1:out:xmn1.1", "subcircuit sg13_lv_nmos of xmn1 is not in the netlist"),
])
def test_hold_path_with_wrong_names_fails(text, message):
    with pytest.raises(LoopError, match=message):
        loop_gain.break_loop(SMALL_NETLIST, TOP, loop_gain.parse_loop(text))


def test_missing_subcircuit_fails():
    netlist = SMALL_NETLIST.replace(".subckt inverter", ".subckt other")
    with pytest.raises(LoopError, match="subcircuit inverter"):
        loop_gain.break_loop(netlist, TOP, loop_gain.parse_loop("g=xtia.xsig.xinv:y:xn.0"))


def test_tian_recovers_the_return_ratio():
    s = 1j * FREQUENCY
    transconductance = 2e-3 / ((1 + s / 1e6) * (1 + s / 3e8))
    driver, load_resistance = 50e3, 20e3
    gain = loop_gain.loop_gain(*injection_runs(transconductance, driver, load_resistance))
    expected = transconductance * driver * load_resistance / (driver + load_resistance)
    np.testing.assert_allclose(gain, expected, rtol=1e-9)


def test_high_impedance_load_gives_the_voltage_ratio():
    drive = np.array([-99.0 + 0j, -50.0 + 0j])
    load = np.array([1.0 + 0j, 1.0 + 0j])
    gain = loop_gain.loop_gain(drive, load, np.zeros(2, dtype=complex))
    np.testing.assert_allclose(gain, [99, 50])


def test_known_phase_margin():
    figures = loop_gain.margins(FREQUENCY, two_pole(1000, 1e3, 2e6))
    crossover, margin = analytic_margin(1000, 1e3, 2e6)
    assert figures["fc"] == pytest.approx(crossover, rel=0.01)
    assert figures["pm"] == pytest.approx(margin, abs=0.3)
    assert figures["gain_db"] == pytest.approx(60, abs=0.01)


def test_twice_the_gain_is_seen():
    base = loop_gain.margins(FREQUENCY, two_pole(1000, 1e3, 2e6))
    double = loop_gain.margins(FREQUENCY, two_pole(2000, 1e3, 2e6))
    _, margin = analytic_margin(2000, 1e3, 2e6)
    assert double["pm"] == pytest.approx(margin, abs=0.3)
    assert base["pm"] - double["pm"] > 10


def test_wrong_sign_gives_negative_margin():
    right = loop_gain.margins(FREQUENCY, two_pole(1000, 1e3, 2e6))
    wrong = loop_gain.margins(FREQUENCY, -two_pole(1000, 1e3, 2e6))
    assert wrong["pm"] == pytest.approx(right["pm"] - 180, abs=0.01)
    assert wrong["pm"] < 0


def test_wrong_sign_integrator_gives_negative_margin():
    s = 1j * FREQUENCY
    figures = loop_gain.margins(FREQUENCY, -300 / ((1 + s / 1e3) * (1 + s / 5e7)))
    assert -95 < figures["pm"] < -80


def test_phase_past_180_above_unity_fails():
    s = 1j * FREQUENCY
    unstable_once_broken = 10 * (1 + s / 1e9) / ((1 - 0.1 * s / 1e9 + (s / 1e9) ** 2) * (1 + s / 3e10) ** 2)
    with pytest.raises(LoopError, match="no Bode margin applies"):
        loop_gain.margins(FREQUENCY, unstable_once_broken)
    conditionally_stable = 1e9 * (1 + s / 1e4) ** 2 / ((1 + s / 100) ** 3 * (1 + s / 1e9))
    with pytest.raises(LoopError, match="no Bode margin applies"):
        loop_gain.margins(FREQUENCY, conditionally_stable)


def test_loop_below_unity_throughout_gets_plus_180():
    figures = loop_gain.margins(FREQUENCY, two_pole(0.5, 1e3, 2e6))
    assert figures["pm"] == 180 and figures["fc"] is None
    assert figures["gain_db"] == pytest.approx(-6.02, abs=0.01)


def test_latched_wrong_sign_loop_gets_minus_180():
    figures = loop_gain.margins(FREQUENCY, -two_pole(0.05, 1e5, 2e6))
    assert figures["pm"] == -180 and figures["fc"] is None
    assert figures["gain_db"] == pytest.approx(-26.02, abs=0.01)


def test_gain_above_unity_at_the_top_fails():
    with pytest.raises(LoopError, match="top of the sweep"):
        loop_gain.margins(FREQUENCY, two_pole(1e9, 1e3, 1e12))


def test_zero_or_infinite_gain_fails_with_its_frequency():
    gain = two_pole(1000, 1e3, 2e6)
    gain[400] = 0
    with pytest.raises(LoopError, match=r"exactly zero at 1e\+10 Hz \(1 points\)"):
        loop_gain.margins(FREQUENCY, gain)
    gain[10] = np.inf
    with pytest.raises(LoopError, match=r"not finite at 1\.78 Hz \(2 points\)"):
        loop_gain.margins(FREQUENCY, gain)


def test_held_loop_state_reads_the_sign():
    loop = loop_gain.parse_loop("avcf=xtia.xsig:out:xmn1.1@:vcan:xtia.1")
    latched, decibels = loop_gain.held_loop_state(loop, np.array([-0.00376 + 1e-6j, -0.003 + 0j]))
    assert latched and decibels == pytest.approx(-48.5, abs=0.01)
    latched, decibels = loop_gain.held_loop_state(loop, np.array([451.3 - 0.1j, 451.0 + 0j]))
    assert not latched and decibels == pytest.approx(53.09, abs=0.01)
    for bad in (0, np.nan):
        with pytest.raises(LoopError, match="held loop gain is zero or not finite"):
            loop_gain.held_loop_state(loop, np.array([bad, 1.0], dtype=complex))


def write_project(tmp_path):
    (tmp_path / "circuit").mkdir()
    (tmp_path / "bench").mkdir()
    (tmp_path / "circuit" / "rx_afe.sp").write_text("Top\n.subckt rx_afe pd outp outn vdd vss\n"
                                                    "xtia pd vcan tiap tian vdd vss pair\n"
                                                    "xcan vcan vss cparasitic c=5f\n.ends rx_afe\n")
    (tmp_path / "bench" / "photodiode.sp").write_text("Fixture\n.subckt photodiode pd popt vss\n"
                                                      "rdark pd vss 1meg\n.ends photodiode\n")
    cells = SMALL_NETLIST.split(".subckt rx_afe")[0]
    (tmp_path / "cells.spice").write_text(cells)
    (tmp_path / "header.spice").write_text("* header\n")


@pytest.mark.parametrize("order", [("first", "second"), ("second", "first")])
def test_worst_loop_is_reported(tmp_path, monkeypatch, capsys, order):
    write_project(tmp_path)
    gains = {"first": two_pole(1000, 1e3, 1e6), "second": two_pole(1000, 1e3, 2e7)}
    margins = {name: loop_gain.margins(FREQUENCY, gain)["pm"] for name, gain in gains.items()}
    monkeypatch.setattr(loop_gain, "run_ngspice", lambda deck, loop, workdir, header: (FREQUENCY, gains[loop.name]))
    arguments = [f"{name}=xtia.xsig:out:xmn1.1" for name in order]
    status = loop_gain.main(arguments + ["--root", str(tmp_path), "--header", str(tmp_path / "header.spice"),
                                         "--netlist", str(tmp_path / "cells.spice"), "--dir", str(tmp_path / "run")])
    assert status == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["phase_margin"]) == pytest.approx(min(margins.values()), abs=0.01)
    assert margins["first"] < margins["second"] - 20
    assert float(printed["pm_second"]) == pytest.approx(margins["second"], abs=0.01)


def test_missing_header_fails(tmp_path, capsys):
    write_project(tmp_path)
    status = loop_gain.main(["cancel=:vcan:xtia.1", "--root", str(tmp_path), "--header", str(tmp_path / "none"),
                             "--netlist", str(tmp_path / "cells.spice"), "--dir", str(tmp_path / "run")])
    assert status == 1
    assert "no header file" in capsys.readouterr().err


def test_missing_output_file_fails(tmp_path):
    with pytest.raises(LoopError, match="wrote no"):
        loop_gain.read_wrdata(str(tmp_path / "absent.txt"), 2)


def test_garbled_output_file_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("frequency v(a) v(a)\n1 0.5 0\n10 0.5 0\n")
    with pytest.raises(LoopError, match="columns"):
        loop_gain.read_wrdata(str(path), 2)
    path.write_text("frequency v(a) v(a)\n1 0.5 zero\n")
    with pytest.raises(LoopError, match="unreadable"):
        loop_gain.read_wrdata(str(path), 1)


TINY_LOOP = """\
.subckt rx_afe pd outp outn vdd vss
g1 a vss fb vss 1m
r1 a vss 100k
c1 a vss 1.5915p
r2 a fb 10k
c2 fb vss 1.5915p
.ends rx_afe
"""


@pytest.fixture
def ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")


def inner_loop(frequency):
    """Analytic return ratio of the tiny inner loop on its own."""
    s = 1j * 2 * np.pi * frequency
    load = 10e3 + 1 / (s * 1.5915e-12)
    node = 1 / (1 / 100e3 + s * 1.5915e-12 + 1 / load)
    return 1e-3 * node / (1 + s * 10e3 * 1.5915e-12)


@pytest.mark.usefixtures("ngspice")
def test_ngspice_run_on_a_tiny_loop(tmp_path):
    """Runs ngspice on a transconductor loop with a resistive load at the break (no kit models)."""
    loop = loop_gain.parse_loop("tiny=:a:r2.0")
    top = TOP + "rpd pd 0 1k\nrop outp 0 1k\nron outn 0 1k\nvdd vdd 0 1\n"
    deck = loop_gain.build_deck(loop, TINY_LOOP, top, None, (20, 1e3, 1e10))
    frequency, gain = loop_gain.run_ngspice(deck, loop, str(tmp_path), None)

    s = 1j * 2 * np.pi * frequency
    load = 10e3 + 1 / (s * 1.5915e-12)
    node = 1 / (1 / 100e3 + s * 1.5915e-12 + 1 / load)
    expected = 1e-3 * node / (1 + s * 10e3 * 1.5915e-12)
    np.testing.assert_allclose(gain, expected, rtol=1e-3)
    assert loop_gain.margins(frequency, gain)["pm"] == pytest.approx(
        loop_gain.margins(frequency, expected)["pm"], abs=0.1)


TINY_NESTED = TINY_LOOP.replace(".ends rx_afe", "g2 b vss a vss 1m\nrb b vss 1k\ng3 fb vss b vss 0.2m\n"
                                                "ibias vss a dc 1m\n.ends rx_afe")


def operating_point(deck, node, folder):
    path = folder / "op.cir"
    path.write_text(deck.split(".control")[0] + f".control\nop\nprint v({node})\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    match = re.search(rf"^v\({re.escape(node)}\)\s*=\s*(\S+)", result.stdout, re.M)
    assert match, result.stdout + result.stderr
    return float(match.group(1))


@pytest.mark.usefixtures("ngspice")
def test_ngspice_run_on_a_held_nested_loop(tmp_path):
    """Holds the input of an outer path (a to b to fb) at AC and recovers the inner loop alone."""
    top = TOP + "rpd pd 0 1k\nrop outp 0 1k\nron outn 0 1k\nvdd vdd 0 1\n"
    held = loop_gain.parse_loop("tiny=:a:r2.0@b:g3.2")
    deck = loop_gain.build_deck(held, TINY_NESTED, top, None, (20, 1e3, 1e10))
    frequency, gain = loop_gain.run_ngspice(deck, held, str(tmp_path), None)

    # compare with the inner loop on its own
    np.testing.assert_allclose(gain, inner_loop(frequency), rtol=1e-3)

    # check that the hold leaves the operating point alone
    plain = loop_gain.build_deck(loop_gain.parse_loop("tiny=:a:r2.0"), TINY_NESTED, top, None, (20, 1e3, 1e10))
    with_hold = operating_point(deck, "xdut.a", tmp_path)
    without = operating_point(plain, "xdut.a", tmp_path)
    assert without == pytest.approx(1e-3 / 2.81e-3, rel=1e-4)
    assert with_hold == pytest.approx(without, rel=1e-9)


TINY_OUTER = TINY_LOOP.replace(".ends rx_afe", "g2 b vss a vss 1m\nrb b vss 1k\nxouter b fb vss tiny_outer\n"
                                               "ibias vss a dc 1m\n.ends rx_afe") + \
    ".subckt tiny_outer b fb vss\ng3 fb vss b vss 0.2m\n.ends tiny_outer\n"


@pytest.mark.usefixtures("ngspice")
def test_ngspice_run_with_the_hold_in_another_subcircuit(tmp_path):
    """Holds the outer path inside its own subcircuit while the inner loop is broken at the rx_afe level."""
    top = TOP + "rpd pd 0 1k\nrop outp 0 1k\nron outn 0 1k\nvdd vdd 0 1\n"
    held = loop_gain.parse_loop("tiny=:a:r2.0@xouter:b:g3.2")
    deck = loop_gain.build_deck(held, TINY_OUTER, top, None, (20, 1e3, 1e10))
    assert "g3 fb vss brk_hold vss 0.2m" in deck and "xouter b fb vss tiny_outer_hold_tiny" in deck
    frequency, gain = loop_gain.run_ngspice(deck, held, str(tmp_path), None)

    # compare with the inner loop on its own
    np.testing.assert_allclose(gain, inner_loop(frequency), rtol=1e-3)

    # check that the hold leaves the operating point alone
    plain = loop_gain.build_deck(loop_gain.parse_loop("tiny=:a:r2.0"), TINY_OUTER, top, None, (20, 1e3, 1e10))
    with_hold = operating_point(deck, "xdut.a", tmp_path)
    assert with_hold == pytest.approx(1e-3 / 2.81e-3, rel=1e-4)
    assert with_hold == pytest.approx(operating_point(plain, "xdut.a", tmp_path), rel=1e-9)


@pytest.mark.usefixtures("ngspice")
def test_ngspice_resolves_a_loop_far_below_unity(tmp_path):
    """Breaks the tiny loop at a 1000:1 capacitive divider and sweeps it to 100 THz, near -260 dB.

    There the two runs differ only in their last digits, as at the MCAN gate, so nine printed
    digits would leave nothing of the loop gain.
    """
    netlist = TINY_LOOP.replace(".ends rx_afe", "cg fb vss 1.5915f\n.ends rx_afe")
    loop = loop_gain.parse_loop("tiny=:fb:g1.2,cg.0")
    top = TOP + "rpd pd 0 1k\nrop outp 0 1k\nron outn 0 1k\nvdd vdd 0 1\n"
    deck = loop_gain.build_deck(loop, netlist, top, None, (10, 1e3, 1e14))
    frequency, gain = loop_gain.run_ngspice(deck, loop, str(tmp_path), None)

    s = 1j * 2 * np.pi * frequency
    feedback = 1.5915e-12 + 1.5915e-15
    node = 1 / (1 / 100e3 + s * 1.5915e-12 + 1 / (10e3 + 1 / (s * feedback)))
    expected = 1e-3 * node / (1 + s * 10e3 * feedback)
    assert 20 * np.log10(abs(expected[-1])) < -255
    np.testing.assert_allclose(gain, expected, rtol=1e-3)


def held_project(tmp_path, monkeypatch, gains, held_gain):
    """Runs main on two loops, the first with its outer loop held, with canned loop gains."""
    write_project(tmp_path)

    def canned(deck, loop, workdir, header):
        if loop.name.endswith("_held"):
            return FREQUENCY[:2], np.full(2, held_gain, dtype=complex)
        return FREQUENCY, gains[loop.name]

    monkeypatch.setattr(loop_gain, "run_ngspice", canned)
    return loop_gain.main(["avcf=xtia.xsig:out:xmn1.1@:vcan:xtia.1", "gm3=xtia.xsig:out:xrfb.0@out:xmn1.1",
                           "--root", str(tmp_path), "--header", str(tmp_path / "header.spice"),
                           "--netlist", str(tmp_path / "cells.spice"), "--dir", str(tmp_path / "run")])


def test_held_loop_of_the_right_sign_leaves_the_margins(tmp_path, monkeypatch, capsys):
    gains = {"avcf": two_pole(1000, 1e3, 2e6), "gm3": two_pole(1000, 1e3, 2e7)}
    assert held_project(tmp_path, monkeypatch, gains, 0.25) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    _, margin = analytic_margin(1000, 1e3, 2e6)
    assert float(printed["pm_avcf"]) == pytest.approx(margin, abs=0.3)
    assert float(printed["phase_margin"]) == pytest.approx(margin, abs=0.3)
    assert "fc_avcf_ghz" in printed


def test_held_loop_of_the_wrong_sign_sets_every_margin_to_minus_180(tmp_path, monkeypatch, capsys):
    s = 1j * FREQUENCY
    past_180 = 10 * (1 + s / 1e9) / ((1 - 0.1 * s / 1e9 + (s / 1e9) ** 2) * (1 + s / 3e10) ** 2)
    gains = {"avcf": two_pole(1000, 1e3, 2e6), "gm3": past_180}
    assert held_project(tmp_path, monkeypatch, gains, -0.00376) == 0
    output = capsys.readouterr()
    printed = dict(line.split(" = ") for line in output.out.splitlines())
    assert float(printed["pm_avcf"]) == -180 and float(printed["pm_gm3"]) == -180
    assert float(printed["phase_margin"]) == -180
    assert "fc_avcf_ghz" not in printed and "fc_gm3_ghz" not in printed
    assert float(printed["gain_avcf_db"]) == pytest.approx(60, abs=0.01)
    assert "held loop -48.5 dB at 1 Hz, wrong sign" in output.err
    assert "latched by the held loop of avcf" in output.err


def test_held_loop_name_may_not_repeat_a_loop(tmp_path, capsys):
    write_project(tmp_path)
    status = loop_gain.main(["avcf=xtia.xsig:out:xmn1.1@:vcan:xtia.1", "avcf_held=:vcan:xtia.1",
                             "--root", str(tmp_path), "--header", str(tmp_path / "header.spice"),
                             "--netlist", str(tmp_path / "cells.spice"), "--dir", str(tmp_path / "run")])
    assert status == 1
    assert "loop names repeat" in capsys.readouterr().err


def test_latched_loop_is_printed_as_the_worst(tmp_path, monkeypatch, capsys):
    write_project(tmp_path)
    gains = {"good": two_pole(1000, 1e3, 2e7), "latched": -two_pole(0.05, 1e5, 2e6)}
    monkeypatch.setattr(loop_gain, "run_ngspice", lambda deck, loop, workdir, header: (FREQUENCY, gains[loop.name]))
    status = loop_gain.main(["good=xtia.xsig:out:xmn1.1", "latched=:vcan:xtia.1", "--root", str(tmp_path),
                             "--header", str(tmp_path / "header.spice"), "--netlist", str(tmp_path / "cells.spice"),
                             "--dir", str(tmp_path / "run")])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert status == 0
    assert float(printed["phase_margin"]) == -180
    assert "fc_latched_ghz" not in printed and "fc_good_ghz" in printed


def test_included_cells_are_expanded(tmp_path):
    (tmp_path / "half.sp").write_text(".subckt half in out vdd vss\nrload in out 1k\n.ends half\n")
    text = loop_gain.expand_includes(".include half.sp\n.lib models.lib tt\n", str(tmp_path))
    assert ".subckt half in out vdd vss" in text and ".lib models.lib tt" in text


# Flat extracted cells

FLAT_NETLIST = """\
.subckt pair pd vcan tiap tian vdd vss
X0 pd tiap xsig_sn vss sg13_lv_nmos w=1u l=0.13u
X1 xsig_sn tiap pd vss sg13_lv_nmos w=1u l=0.13u
X2 pd tiap xsig_sp vdd sg13_lv_pmos w=2.5u l=0.13u
X3 xsig_x pd vss vss sg13_lv_nmos w=1u l=0.13u
X4 tiap xsig_x vss vss sg13_lv_nmos w=1u l=0.13u
X5 xsig_x tiap vss rsil w=1u l=2u
X6 tiap xsig_x vss rsil w=1u l=2u
X7 vss tiap tiap vss sg13_lv_nmos w=1u l=0.13u
X8 ref tian xref_sn vss sg13_lv_nmos w=1u l=0.13u
X9 tian xref_x vss rsil w=1u l=2u
.ends pair
.subckt rx_afe pd outp outn vdd vss
xtia pd vcan tiap tian vdd vss pair
xcan vcan vss cparasitic c=5f
.ends rx_afe
"""


def flat_lines(netlist, name):
    items = {item.name: item for item in loop_gain.split_netlist(netlist) if isinstance(item, loop_gain.Subckt)}
    return {loop_gain.tokens(line)[0].lower(): loop_gain.tokens(line) for line in items[name].body}


def test_parse_selectors():
    loop = loop_gain.parse_loop("avcf=xtia:tiap:sg13_lv_nmos.1~pd,rsil~XSIG_X")
    assert loop.terminals == (loop_gain.Selector("sg13_lv_nmos", 1, "pd"), loop_gain.Selector("rsil", None, "xsig_x"))
    assert loop_gain.describe(loop.terminals) == "sg13_lv_nmos.1~pd, rsil~xsig_x"


@pytest.mark.parametrize("text", [
    "avcf=xtia:tiap:sg13_lv_nmos.1~", "avcf=xtia:tiap:~pd", "avcf=xtia:tiap:sg13_lv_nmos.g~pd",
    "avcf=xtia:tiap:sg13_lv_nmos.1~pd~vss", "avcf=xtia:tiap:sg13_lv_nmos.1~pd.x",
])
def test_garbled_selector_fails(text):
    with pytest.raises(LoopError):
        loop_gain.parse_loop(text)


def test_selector_moves_only_the_gates_next_to_the_other_net():
    loop = loop_gain.parse_loop("avcf=xtia:tiap:sg13_lv_nmos.1~pd")
    netlist, _ = loop_gain.break_loop(FLAT_NETLIST, TOP, loop)
    lines = flat_lines(netlist, "pair_brk_avcf")
    assert lines["x0"][1:5] == ["pd", "brk_load", "xsig_sn", "vss"]
    assert lines["x1"][1:5] == ["xsig_sn", "brk_load", "pd", "vss"]
    assert lines["x2"][2] == "tiap" and lines["x4"][1] == "tiap"
    assert lines["x7"][1:4] == ["vss", "tiap", "tiap"]
    assert lines["x5"][2] == "tiap" and lines["x6"][1] == "tiap"


def test_selector_without_node_takes_either_end_of_a_resistor():
    loop = loop_gain.parse_loop("gm3=xtia:tiap:rsil~xsig_x@pd:sg13_lv_nmos.1~xsig_x")
    netlist, _ = loop_gain.break_loop(FLAT_NETLIST, TOP, loop)
    lines = flat_lines(netlist, "pair_brk_gm3")
    assert lines["x5"][1:3] == ["xsig_x", "brk_load"]
    assert lines["x6"][1:3] == ["brk_load", "xsig_x"]
    assert lines["x9"][1] == "tian"
    assert lines["x3"][2] == "brk_hold" and lines["x0"][1] == "pd"


def test_selector_with_no_match_fails():
    with pytest.raises(LoopError, match="no sg13_lv_pmos terminal on tiap next to ref"):
        loop_gain.break_loop(FLAT_NETLIST, TOP, loop_gain.parse_loop("avcf=xtia:tiap:sg13_lv_pmos.1~ref"))


def test_first_form_that_fits_is_chosen(capsys):
    text = "avcf=xtia.xsig:out:xmn1.1@:vcan:xtia.1|xtia:tiap:sg13_lv_nmos.1~pd@:vcan:xtia.1"
    forms = loop_gain.parse_choices(text)
    assert [form.path for form in forms] == [("xtia", "xsig"), ("xtia",)]
    assert loop_gain.choose(forms, SMALL_NETLIST, TOP) is forms[0]
    assert loop_gain.choose(forms, FLAT_NETLIST, TOP) is forms[1]
    assert "using the form at xtia:tiap" in capsys.readouterr().err


def test_no_form_that_fits_fails():
    forms = loop_gain.parse_choices("avcf=xtia.xsig:out:xmn1.1|xtia:tiap:sg13_lv_pmos.1~ref")
    with pytest.raises(LoopError, match="no instance xsig.*no sg13_lv_pmos terminal"):
        loop_gain.choose(forms, FLAT_NETLIST, TOP)


@pytest.mark.parametrize("text", ["avcf", "avcf=", "avcf=xtia:tiap:sg13_lv_nmos.1~pd|"])
def test_garbled_choice_fails(text):
    with pytest.raises(LoopError):
        loop_gain.parse_choices(text)


def test_included_schematic_joins_the_netlist(tmp_path, monkeypatch, capsys):
    write_project(tmp_path)
    (tmp_path / "cells.spice").write_text(FLAT_NETLIST.split(".subckt rx_afe")[0].replace("pair", "tia"))
    (tmp_path / "circuit" / "pair.sp").write_text("Pair\n.subckt pair pd vcan tiap tian vdd vss\n"
                                                  "xinner pd vcan tiap tian vdd vss tia\n.ends pair\n")
    decks = []
    monkeypatch.setattr(loop_gain, "run_ngspice",
                        lambda deck, loop, workdir, header: decks.append(deck) or (FREQUENCY, two_pole(100, 1e3, 1e7)))
    arguments = ["avcf=xtia.xinner:tiap:sg13_lv_nmos.1~pd", "--root", str(tmp_path), "--header",
                 str(tmp_path / "header.spice"), "--netlist", str(tmp_path / "cells.spice"), "--dir", str(tmp_path / "run")]
    assert loop_gain.main(arguments + ["--include", "circuit/pair.sp"]) == 0
    assert "tia_brk_avcf" in decks[0]
    assert loop_gain.main(arguments) == 1
    assert "subcircuit pair of xtia is not in the netlist" in capsys.readouterr().err
