"""Supply current of each block"""

import pytest

import supply_split
from supply_split import SplitError

TOP = """* top
.subckt rx_afe pd outp outn vdd vss
xtia pd vcan tiap tian vtune vbp vbn vdd vss tia_pair
xpost tiap tian pap pan vtune vbp vbn vdd vss postamp
xbuf pap pan outp outn vbp vbn vdd vss outbuf
xloop outp outn vcan vdd vss avg_loop
xbias vtune vbp vbn vdd vss body_bias
xiso vbn vdd vss isolbox l=10u w=5u
.ends rx_afe
"""


def test_each_block_gets_its_own_supply():
    print("splitting the supply of a five-block top level")
    text = supply_split.split_top(TOP)
    assert text.startswith(".subckt rx_afe_split pd outp outn vdd vss vdd_tia_pair vdd_postamp")
    assert "xtia pd vcan tiap tian vtune vbp vbn vdd_tia_pair vss tia_pair" in text
    assert "xbias vtune vbp vbn vdd_body_bias vss body_bias" in text
    assert "xiso vbn vdd vss isolbox" in text


def test_missing_block_fails():
    print("dropping the output buffer from the top level")
    with pytest.raises(SplitError, match="no outbuf"):
        supply_split.split_top(TOP.replace("xbuf pap pan outp outn vbp vbn vdd vss outbuf\n", ""))


def test_block_without_vdd_fails():
    print("tying the integrator to another rail")
    with pytest.raises(SplitError, match="xloop"):
        supply_split.split_top(TOP.replace("xloop outp outn vcan vdd vss", "xloop outp outn vcan vdd2 vss"))


def test_powers_are_read_and_summed():
    print("reading one run's powers")
    text = "power_top = 0.5\n" + "".join(f"power_{cell} = {index + 1}\n" for index, cell in enumerate(supply_split.BLOCKS))
    powers = supply_split.read_powers(text)
    assert powers["tia_pair"] == 1 and powers["body_bias"] == 5
    assert powers["total"] == pytest.approx(15.5)


def test_garbled_power_fails():
    print("garbling one power")
    text = "power_top = 0.5\n" + "".join(f"power_{cell} = 1\n" for cell in supply_split.BLOCKS)
    with pytest.raises(SplitError, match="not a number"):
        supply_split.read_powers(text.replace("power_postamp = 1", "power_postamp = nan?"))
    with pytest.raises(SplitError, match="no power_outbuf"):
        supply_split.read_powers(text.replace("power_outbuf = 1\n", ""))
