"""Supply ripple tone sweep"""

import numpy as np
import pytest

import ripple_tones

FREQUENCY = np.logspace(7, 9, 41)
ZT = 2000.0
AMPLITUDES = {"low": {100: 8e-3, 200: 6e-3, 300: 5e-3, 500: 4e-3, 700: 3e-3, 1000: 2e-3},
              "high": {100: 1e-3, 200: 2e-3, 300: 3e-3, 500: 4e-3, 700: 5e-3, 1000: 6e-3}}


def write(path, names, columns):
    np.savetxt(path, np.column_stack(columns), header=" ".join(names), comments="")


def folder_with(tmp_path, amplitudes=AMPLITUDES):
    write(tmp_path / "ripple_zt.txt", ("frequency", "zt"), (FREQUENCY, np.full_like(FREQUENCY, ZT)))
    time = np.arange(0, 22e-9, 5e-12)
    for level, tones in amplitudes.items():
        for megahertz, amplitude in tones.items():
            # chain settling after the step, then the slow drift of the loop
            drift = 0.05 * np.exp(-time / 0.3e-9) + 0.02 * (1 - np.exp(-time / 300e-9))
            vdiff = drift + amplitude * np.sin(2 * np.pi * megahertz * 1e6 * time + 0.7)
            write(tmp_path / f"ripple_{level}_{megahertz}m.txt", ("time", "vdiff"), (time, vdiff))
    return str(tmp_path)


def test_known_amplitudes(tmp_path):
    print("fitting six tones at each bit level")
    figures = ripple_tones.measure(folder_with(tmp_path), 1.5e-9, 21.5e-9)
    assert len(figures) == 12
    for level, tones in AMPLITUDES.items():
        for megahertz, amplitude in tones.items():
            assert figures[f"ripple_{level}_{megahertz}m"] == pytest.approx(amplitude / ZT * 1e6, rel=0.01)


def test_main_prints_every_tone(tmp_path, capsys):
    print("printing the figures of a synthetic run")
    assert ripple_tones.main([folder_with(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    printed = dict(line.split(" = ") for line in lines if " = " in line)
    assert len(printed) == 12
    assert float(printed["ripple_low_100m"]) == pytest.approx(4.0, rel=0.01)
    assert float(printed["ripple_high_1000m"]) == pytest.approx(3.0, rel=0.01)


def test_missing_record_fails(tmp_path, capsys):
    print("removing one tone's record")
    folder_with(tmp_path)
    (tmp_path / "ripple_high_700m.txt").unlink()
    assert ripple_tones.main([str(tmp_path)]) == 1
    assert "no record" in capsys.readouterr().err


def test_garbled_record_fails(tmp_path, capsys):
    print("garbling the transimpedance record")
    folder_with(tmp_path)
    (tmp_path / "ripple_zt.txt").write_text("frequency zt\n1e7 2000\n2e7 oops\n")
    assert ripple_tones.main([str(tmp_path)]) == 1
    assert "unreadable row" in capsys.readouterr().err


def test_tone_outside_the_transimpedance_sweep_fails(tmp_path):
    print("narrowing the transimpedance sweep below 1 GHz")
    folder_with(tmp_path)
    narrow = FREQUENCY[FREQUENCY < 5e8]
    write(tmp_path / "ripple_zt.txt", ("frequency", "zt"), (narrow, np.full_like(narrow, ZT)))
    with pytest.raises(ripple_tones.RecordError, match="outside"):
        ripple_tones.measure(str(tmp_path), 1.5e-9, 21.5e-9)
