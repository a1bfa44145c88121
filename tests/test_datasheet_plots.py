"""Datasheet figures"""

import numpy as np
import pytest

import datasheet_plots
from datasheet_plots import DatasheetError

CORNERS = {"typical": {}, "slow_hot": {}, "slow_cold": {}, "fast_cold": {}}
OFFSET = "signoff sim signoff/receiver.toml offset --corner typical,slow_hot --at temp=0,100 --samples 0"


def offset_runs(tmp_path, skip=()):
    (tmp_path / "body_bias.command").write_text(OFFSET + " -j 3 --out build/datasheet/body_bias\n")
    for corner in ("typical", "slow_hot"):
        for temperature in ("0.0", "100.0"):
            name = f"{corner}_temp_{temperature}"
            if name in skip:
                continue
            folder = tmp_path / "body_bias" / "spec" / "offset" / name
            folder.mkdir(parents=True)
            folder.joinpath("run.log").write_text("forward_n = 0.1\nforward_p = 0.2\nvtune = 0.9\n")
    return tmp_path


def test_folder_names_give_corner_and_settings():
    print("reading run folder names")
    assert datasheet_plots.parse_folder("typical", CORNERS) == ("typical", ())
    assert datasheet_plots.parse_folder("slow_hot_temp_0.0_vdd_1.08", CORNERS) == \
        ("slow_hot", (("temp", 0.0), ("vdd", 1.08)))
    with pytest.raises(DatasheetError, match="names no corner"):
        datasheet_plots.parse_folder("fast_hot_temp_0.0", CORNERS)


def test_group_lists_every_run_it_asked_for(tmp_path):
    print("listing the runs of a temperature sweep at two corners")
    group = datasheet_plots.Group(offset_runs(tmp_path), "body_bias", CORNERS)
    runs = group.runs("offset")
    assert [(corner, settings["temp"]) for corner, settings, _ in runs] == \
        [("typical", 0.0), ("typical", 100.0), ("slow_hot", 0.0), ("slow_hot", 100.0)]


def test_missing_run_fails(tmp_path):
    print("removing one run of the sweep")
    group = datasheet_plots.Group(offset_runs(tmp_path, skip=("slow_hot_temp_100.0",)), "body_bias", CORNERS)
    with pytest.raises(DatasheetError, match="lacks the runs slow_hot temp=100"):
        group.runs("offset")


def test_missing_group_fails(tmp_path, capsys):
    print("plotting from an empty runs folder")
    assert datasheet_plots.main(["--runs", str(tmp_path), "--out", str(tmp_path), "--records", str(tmp_path)]) == 1
    assert "run make datasheet-runs first" in capsys.readouterr().err
    # the layout pictures need no run, only build/layout
    assert not [path for path in tmp_path.glob("*.png") if not path.name.startswith("layout_")]


def test_noise_density_is_output_noise_over_transimpedance(tmp_path):
    print("referring a flat output noise to a falling transimpedance")
    frequency = np.logspace(7, 9, 21)
    zt = 3000 / (1 + frequency / 1e9)
    path = tmp_path / "noise_density.txt"
    np.savetxt(path, np.column_stack((frequency, np.full_like(frequency, 30e-9), zt)),
               header="frequency onoise_spectrum zt", comments="")
    _, density = datasheet_plots.read_noise_density(path)
    assert density[0] == pytest.approx(30e-9 / zt[0], rel=1e-6)
    assert density[-1] == pytest.approx(20e-12, rel=1e-3)


def test_garbled_noise_record_fails(tmp_path):
    print("garbling a noise record")
    path = tmp_path / "noise_density.txt"
    path.write_text("frequency onoise_spectrum zt\n1e7 3e-8 3000\n2e7 oops 3000\n")
    with pytest.raises(datasheet_plots.RecordError, match="unreadable row"):
        datasheet_plots.read_noise_density(path)


def test_equal_curves_are_joined():
    print("joining corners that ran the same conditions")
    curves = {"slow_hot": {0.0: (0.68, 0.66)}, "slow_cold": {0.0: (0.68, 0.66)}, "typical": {0.0: (0.12, 0.13)}}
    joined = datasheet_plots.join_equal_curves(curves)
    assert [names for names, _ in joined] == [["slow_hot", "slow_cold"], ["typical"]]
