import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import plot_datasheet  # noqa: E402


def test_known_values_in_corner_order():
    values = plot_datasheet.read_values(CASES / "datasheet_values_known.csv")
    assert plot_datasheet.per_corner(values, "read_access") == [1.456, 2.191, 1.107, 1.835, 1.850]
    assert plot_datasheet.row_values(values, "write_margin") == [("slow, seed 1", 400.5), ("slow, seed 2", 388.6)]


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        plot_datasheet.read_values(CASES / "datasheet_values_garbled.csv")


def test_missing_corner_fails():
    values = plot_datasheet.read_values(CASES / "datasheet_values_short.csv")
    with pytest.raises(ValueError):
        plot_datasheet.per_corner(values, "read_access")


def test_missing_row_fails():
    values = plot_datasheet.read_values(CASES / "datasheet_values_known.csv")
    with pytest.raises(ValueError):
        plot_datasheet.row_values(values, "hold_margin")


def test_known_wave_in_nanoseconds():
    time, waves = plot_datasheet.read_wave(CASES / "datasheet_wave_known.txt", ["clk", "rd0"])
    assert list(time) == pytest.approx([0.0, 1.0, 2.0])
    assert list(waves["clk"]) == pytest.approx([0.0, 0.9, 1.8])
    assert list(waves["rd0"]) == pytest.approx([1.8, 0.9, 0.0])


def test_wave_with_wrong_columns_fails():
    with pytest.raises(ValueError):
        plot_datasheet.read_wave(CASES / "datasheet_wave_known.txt", ["clk"])
    with pytest.raises(ValueError):
        plot_datasheet.read_wave(CASES / "datasheet_wave_garbled.txt", ["clk"])


def test_missing_values_file_fails(tmp_path):
    code = plot_datasheet.main([str(tmp_path / "values.csv"), "--run", "r", "--read-wave", "a",
                                "--wakeup-wave", "b", "--waves-run", "w", "--out", str(tmp_path)])
    assert code == 1


def test_wave_lines_follow_save_and_tran():
    import datasheet_waves
    deck = "title\n.save v(clk)\n.control\ntran 100p 10n\n.endc\n.end\n"
    text = datasheet_waves.with_waves(deck, "read_wave", ["clk", "rd0"])
    assert ".save v(clk) v(clk) v(rd0)" in text
    assert "tran 100p 10n\nwrdata read_wave.txt v(clk) v(rd0)" in text
    with pytest.raises(ValueError):
        datasheet_waves.with_waves("title\n.control\ntran 100p 10n\n", "read_wave", ["clk"])


def test_read_window_from_the_clock_edge_before_rd0_rises():
    time = np.arange(0.0, 20.0, 0.1)
    clk = np.where((time % 10.0) >= 5.0, 1.8, 0.0)
    rd0 = np.where(time >= 17.3, 1.8, 0.0)
    low, high = plot_datasheet.read_window(time, {"clk": clk, "rd0": rd0})
    assert (low, high) == pytest.approx((14.5, 17.5))


def test_read_window_fails_without_a_rising_read():
    time = np.arange(0.0, 20.0, 0.1)
    clk = np.where((time % 10.0) >= 5.0, 1.8, 0.0)
    falling = np.where(time >= 17.3, 0.0, 1.8)
    with pytest.raises(ValueError):
        plot_datasheet.read_window(time, {"clk": clk, "rd0": falling})
    early = np.where(time >= 2.0, 1.8, 0.0)
    with pytest.raises(ValueError):
        plot_datasheet.read_window(time, {"clk": clk, "rd0": early})


def test_wakeup_window_from_pd_rise_to_the_first_read_after_release():
    time = np.arange(0.0, 100.0, 0.1)
    clk = np.where((time % 10.0) >= 5.0, 1.8, 0.0)
    pd = np.where((time >= 25.3) & (time < 55.3), 1.8, 0.0)
    rd0 = np.where((time >= 17.0) & (time < 40.0) | (time >= 77.2), 1.8, 0.0)
    low, high = plot_datasheet.wakeup_window(time, {"clk": clk, "pd": pd, "rd0": rd0})
    assert (low, high) == pytest.approx((15.3, 87.2))


def test_wakeup_window_fails_without_a_release_or_a_read():
    time = np.arange(0.0, 100.0, 0.1)
    clk = np.where((time % 10.0) >= 5.0, 1.8, 0.0)
    asleep = np.where(time >= 25.3, 1.8, 0.0)
    rd0 = np.where(time >= 77.2, 1.8, 0.0)
    with pytest.raises(ValueError):
        plot_datasheet.wakeup_window(time, {"clk": clk, "pd": asleep, "rd0": rd0})
    pd = np.where((time >= 25.3) & (time < 55.3), 1.8, 0.0)
    early = np.where(time >= 17.0, 1.8, 0.0)
    with pytest.raises(ValueError):
        plot_datasheet.wakeup_window(time, {"clk": clk, "pd": pd, "rd0": early})
