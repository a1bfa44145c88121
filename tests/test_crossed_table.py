"""Crossed-corner table"""

from pathlib import Path

import pytest

import crossed_table
from crossed_table import TableError

CASES = Path(__file__).parent / "cases"


def table_lines(path):
    return crossed_table.render(*crossed_table.build_table(crossed_table.read_values(path))).splitlines()


def test_every_crossing_has_its_own_values():
    print("rendering the case of two crossings")
    lines = table_lines(CASES / "crossed_values.csv")
    assert lines[0] == ("| Process | Supply (V) | Temperature (C) | transimpedance (dBohm) "
                        "| bandwidth (GHz) | phase_margin (deg) |")
    assert lines[2] == "| ff, high R and C | 1.32 | 0 | 68.25 | 6.5 | not run |"
    assert lines[3] == "| ss, low R and C | 1.08 | 100 | 61.5 | 3.125 | -180 |"
    assert lines[-1] == "Netlists: schematic, tia_pair extracted."


def test_rows_keep_their_first_order(tmp_path):
    print("reversing the records")
    text = (CASES / "crossed_values.csv").read_text().splitlines()
    reversed_case = tmp_path / "values.csv"
    reversed_case.write_text("\n".join([text[0]] + text[:0:-1]) + "\n")
    lines = table_lines(reversed_case)
    assert lines[0].split(" | ")[3:] == ["phase_margin (deg)", "bandwidth (GHz)", "transimpedance (dBohm) |"]
    assert lines[2] == "| ff, high R and C | 1.32 | 0 | not run | 6.5 | 68.25 |"


def test_missing_file_fails(tmp_path):
    print("reading a file that is not there")
    with pytest.raises(TableError, match="no values"):
        crossed_table.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("text, message", [
    ("", "header"),
    ("row,where,value,unit,netlist\n", "no values"),
    ("row,where,value,unit,netlist\nbw,typical temp=0 vdd=1.08,fast,GHz,schematic\n", "not a number"),
    ("row,value,where,unit,netlist\nbw,3,typical temp=0 vdd=1.08,GHz,schematic\n", "header"),
])
def test_garbled_file_fails(tmp_path, text, message):
    print(f"reading a garbled file ({message})")
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(TableError, match=message):
        crossed_table.read_values(path)


@pytest.mark.parametrize("where", ["typical vdd=1.08", "typical temp=0", "typical temp vdd=1.2"])
def test_crossing_without_supply_or_temperature_fails(where):
    print(f"parsing '{where}'")
    with pytest.raises(TableError):
        crossed_table.parse_where(where)


def test_repeated_crossing_fails():
    print("building a table with one value twice")
    record = ("bw", "typical temp=0.0 vdd=1.08", 3.0, "GHz", "schematic")
    with pytest.raises(TableError, match="twice"):
        crossed_table.build_table([record, record])


def test_command_exits_non_zero_on_error(tmp_path, capsys):
    print("running the command on a missing file")
    assert crossed_table.main([str(tmp_path / "values.csv")]) == 1
    assert "error" in capsys.readouterr().err
