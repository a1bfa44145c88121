"""Supply ripple measurement"""

import numpy as np
import pytest

import ripple

FREQUENCY = np.logspace(7, 9, 41)


def write(path, names, columns):
    np.savetxt(path, np.column_stack(columns), header=" ".join(names), comments="")


def folder_with(tmp_path, zt=2000.0, ac_out=2e-3, low=(4e-3, 1e-3), high=(1e-3, 3e-3)):
    write(tmp_path / "ripple_zt.txt", ("frequency", "zt"), (FREQUENCY, np.full_like(FREQUENCY, zt)))
    write(tmp_path / "ripple_ac.txt", ("frequency", "ripple"), (FREQUENCY, np.full_like(FREQUENCY, ac_out)))
    time = np.arange(0, 22e-9, 5e-12)
    for name, (slow, fast) in (("low", low), ("high", high)):
        # chain settling after the step, then the slow drift of the loop
        drift = 0.05 * np.exp(-time / 0.3e-9) + 0.02 * (1 - np.exp(-time / 300e-9))
        vdiff = drift + slow * np.sin(2 * np.pi * 100e6 * time + 0.4) + fast * np.cos(2 * np.pi * 1e9 * time - 1.1)
        write(tmp_path / f"ripple_{name}.txt", ("time", "vdiff"), (time, vdiff))
    return str(tmp_path)


def test_known_amplitudes(tmp_path):
    figures = ripple.measure(folder_with(tmp_path), 1.5e-9, 21.5e-9, (10e6, 1e9))
    assert figures["ripple_ac"] == pytest.approx(1.0, rel=1e-6)
    assert figures["ripple_low_100m"] == pytest.approx(2.0, rel=0.01)
    assert figures["ripple_low_1000m"] == pytest.approx(0.5, rel=0.01)
    assert figures["ripple_high_1000m"] == pytest.approx(1.5, rel=0.01)
    assert figures["ripple_in"] == pytest.approx(2.0, rel=0.01)


@pytest.mark.parametrize("low, high, worst", [((1e-3, 5e-3), (1e-3, 1e-3), 2.5), ((1e-3, 1e-3), (1e-3, 5e-3), 2.5),
                                              ((6e-3, 1e-3), (1e-3, 1e-3), 3.0), ((1e-3, 1e-3), (6e-3, 1e-3), 3.0)])
def test_worst_of_levels_in_both_orders(tmp_path, low, high, worst):
    figures = ripple.measure(folder_with(tmp_path, low=low, high=high), 1.5e-9, 21.5e-9, (10e6, 1e9))
    assert figures["ripple_in"] == pytest.approx(worst, rel=0.01)


def test_ac_ripple_can_be_the_worst(tmp_path):
    figures = ripple.measure(folder_with(tmp_path, ac_out=10e-3), 1.5e-9, 21.5e-9, (10e6, 1e9))
    assert figures["ripple_in"] == pytest.approx(5.0, rel=1e-6)


def test_higher_transimpedance_halves_the_figure(tmp_path):
    figures = ripple.measure(folder_with(tmp_path, zt=4000.0), 1.5e-9, 21.5e-9, (10e6, 1e9))
    assert figures["ripple_in"] == pytest.approx(1.0, rel=0.01)


def test_main_prints_figures(tmp_path, capsys):
    assert ripple.main([folder_with(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["ripple_in"]) == pytest.approx(2.0, rel=0.01)


def test_missing_record_fails(tmp_path, capsys):
    folder_with(tmp_path)
    (tmp_path / "ripple_high.txt").unlink()
    assert ripple.main([str(tmp_path)]) == 1
    assert "no record" in capsys.readouterr().err


def test_garbled_record_fails(tmp_path, capsys):
    folder_with(tmp_path)
    (tmp_path / "ripple_ac.txt").write_text("frequency ripple\n1e7 0.002\n2e7 oops\n")
    assert ripple.main([str(tmp_path)]) == 1
    assert "unreadable row" in capsys.readouterr().err


def test_sweeps_that_differ_fail(tmp_path):
    folder_with(tmp_path)
    write(tmp_path / "ripple_zt.txt", ("frequency", "zt"), (FREQUENCY * 1.1, np.full_like(FREQUENCY, 2000.0)))
    with pytest.raises(ripple.RecordError, match="differ"):
        ripple.measure(str(tmp_path), 1.5e-9, 21.5e-9, (10e6, 1e9))


def test_short_window_fails(tmp_path):
    with pytest.raises(ripple.RecordError, match="samples"):
        ripple.measure(folder_with(tmp_path), 1.5e-9, 1.6e-9, (10e6, 1e9))
