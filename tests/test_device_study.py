"""Device study helpers"""

from pathlib import Path

import pytest

import device_study

PRINTED = """\
vm = 6.28e-01
id = -2.47e-05
gmn = -2.3e-04
gmp = 2.5e-04
cin = 5.07e-15
vtn = 0.400
vtp = -0.406
ibn = -3.0e-09
ibp = -5.0e-09
"""


def row(corner, length, forward, gm, ft):
    return dict(corner=corner, length=length, forward=forward, gm=gm, ft=ft)


def test_values_are_read_with_forward_body_current_positive():
    values = device_study.read_values(PRINTED)
    assert values["id"] == pytest.approx(24.7e-6)
    assert values["gmn"] == pytest.approx(0.23e-3)
    assert values["ibn"] == pytest.approx(3e-9)
    assert values["ibp"] == pytest.approx(5e-9)


def test_missing_figure_fails():
    with pytest.raises(ValueError, match="ibp"):
        device_study.read_values(PRINTED.replace("ibp = -5.0e-09\n", ""))


def test_garbled_figure_fails():
    with pytest.raises(ValueError):
        device_study.read_values(PRINTED.replace("gmn = -2.3e-04", "gmn = nan-ish"))


def test_inverter_row_gives_gm_and_speed():
    values = device_study.read_values(PRINTED)
    result = device_study.inverter_row("typical", 0.13, 0.0, values)
    assert result["gm"] == pytest.approx(0.48)
    assert result["ft"] == pytest.approx(0.48e-3 / (2 * 3.14159265 * 5.07e-15) / 1e9, rel=1e-6)
    assert result["ibn"] == pytest.approx(3.0)


@pytest.mark.parametrize("first, second", [(0.3, 0.4), (0.4, 0.3)])
def test_best_length_picks_the_higher_figure_in_either_order(first, second):
    rows = [row("slow_cold", 0.13, 0.6, first, 2.0), row("slow_cold", 0.2, 0.6, second, 1.0),
            row("slow_hot", 0.13, 0.6, 9.0, 9.0)]
    assert device_study.best_length(rows, "slow_cold", 0.6) == (0.13 if first > second else 0.2)
    assert device_study.best_length(rows, "slow_cold", 0.6, "ft") == 0.13


def test_best_length_needs_both_lengths():
    with pytest.raises(ValueError):
        device_study.best_length([row("slow_cold", 0.13, 0.6, 0.3, 1.0)], "slow_cold", 0.6)


def write_cells(folder, top):
    circuit = folder / "circuit"
    circuit.mkdir()
    (circuit / "half.sp").write_text("""Half
.subckt half in out vbp vbn vdd vss
xmn out in vss vbn sg13_lv_nmos w=3u l=0.13u
xmp out in vdd vbp sg13_lv_pmos w=7.5u l=0.13u ng=3
xmcan in g s s sg13_lv_pmos w=8u l=0.13u
.ends half
.subckt pair in out vbp vbn vdd vss
xa in out vbp vbn vdd vss half
xb in out vbp vbn vdd vss half
.ends pair
.subckt body_bias vbp vbn vdd vss
xmrn vm vm vss vbn sg13_lv_nmos w=100u l=0.13u
.ends body_bias
""")
    (circuit / "top.sp").write_text(top)


def test_chain_widths_count_instances_and_skip_the_bias_block(tmp_path):
    write_cells(tmp_path, """Top
.subckt rx_afe pd outp outn vdd vss
xtia pd x vbp vbn vdd vss pair
xbuf x y vbp vbn vdd vss half
xbias vbp vbn vdd vss body_bias
.ends rx_afe
""")
    assert device_study.chain_widths(tmp_path) == (9.0, 22.5)


def test_chain_widths_need_the_top_level(tmp_path):
    write_cells(tmp_path, "Top\n")
    with pytest.raises(ValueError):
        device_study.chain_widths(tmp_path)


def test_reverse_leakage_reads_as_zero():
    assert device_study.current_text(-2.9e-5) == "0.000"
    assert device_study.current_text(0.426) == "0.426"
    assert device_study.current_text(4680.0) == "4.68e+03"


def test_offset_probe_carries_the_chain_nmos():
    root = Path(__file__).resolve().parents[1]
    width, fingers = device_study.chain_devices(root)["vbn"]
    probe = [line.split() for line in (root / "bench" / "offset.sp").read_text().splitlines()
             if line.startswith("xprobe ")]
    assert len(probe) == 1
    values = dict(field.split("=", 1) for field in probe[0] if "=" in field)
    assert float(values["w"].rstrip("u")) == pytest.approx(width)
    assert int(values["ng"]) == fingers
