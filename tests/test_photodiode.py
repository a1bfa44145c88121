"""Bench photodiode model"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

DECK = """photodiode check
.include {model}
.temp {temp}
xpd pd popt 0 photodiode
vbias pd 0 dc 0.6 ac 1
vopt popt 0 dc {power}
.control
op
let current = -i(vbias)
echo "current = $&current"
ac lin 1 1e9 1e9
let capacitance = imag(-i(vbias)) / (2 * pi * 1e9)
echo "capacitance = $&capacitance"
.endc
.end
"""


def simulate(tmp_path, temp, power=0.0):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = tmp_path / "pd.sp"
    deck.write_text(DECK.format(model=ROOT / "bench" / "photodiode.sp", temp=temp, power=power))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    values = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    assert done.returncode == 0 and {"current", "capacitance"} <= values.keys(), done.stdout + done.stderr
    return float(values["current"]), float(values["capacitance"])


@pytest.mark.parametrize("temp", [0, 27, 100])
def test_dark_current_holds_over_temperature(tmp_path, temp):
    current, _ = simulate(tmp_path, temp)
    assert current == pytest.approx(40e-9, rel=0.01)


def test_responsivity(tmp_path):
    current, _ = simulate(tmp_path, 27, power=100e-6)
    assert current == pytest.approx(90e-6 + 40e-9, rel=1e-3)


def test_junction_and_bump_capacitance(tmp_path):
    _, capacitance = simulate(tmp_path, 27)
    assert capacitance == pytest.approx(40e-15, rel=0.01)
