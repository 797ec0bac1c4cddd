import json
import math
import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import crossings  # noqa: E402

CROSSING = "ff_high_supply_cold"
ROWS = {"cell_leakage": {"name": "cell_leakage", "max": 3.1, "unit": "nA"}}


def fake_run(out, console, log, values="crossings_values_known.csv", code=0):
    folder = out / "cell_leakage" / CROSSING
    (folder / "spec" / "cell_leakage" / CROSSING).mkdir(parents=True)
    shutil.copy(CASES / console, folder.with_suffix(".log"))
    shutil.copy(CASES / log, folder / "spec" / "cell_leakage" / CROSSING / "run.log")
    shutil.copy(CASES / values, folder / "spec" / "values.csv")
    folder.with_suffix(".json").write_text(json.dumps({"command": "signoff sim", "commit": "0000000", "returncode": code, "seconds": 1}))
    return crossings.collect(out, "cell_leakage", CROSSING, ROWS)


# VALUES TABLE

def test_known_values_are_read():
    values = crossings.read_values(CASES / "crossings_values_known.csv")
    assert [value.row for value in values] == ["write_margin"] * 2 + ["hold_margin"] * 2
    assert [value.value for value in values] == [512.25, 498.5, 612.0, 340.0]
    assert {value.unit for value in values} == {"mV"}
    assert {value.netlist for value in values} == {"schematic"}
    assert values[1].where == "ff_low_supply_hot vdd=1.62 vddao=1.62 sample 2"


def test_missing_values_table_fails():
    with pytest.raises(crossings.ParseError, match="No such file"):
        crossings.read_values(CASES / "crossings_values_absent.csv")


def test_garbled_value_fails():
    with pytest.raises(crossings.ParseError, match="line 3"):
        crossings.read_values(CASES / "crossings_values_garbled.csv")


def test_file_without_header_fails():
    with pytest.raises(crossings.ParseError, match="header"):
        crossings.read_values(CASES / "crossings_run_known.log")


def test_line_with_missing_fields_fails():
    with pytest.raises(crossings.ParseError, match="line 2"):
        crossings.read_values(CASES / "crossings_values_short.csv")


# RUN LOG

def test_known_log_gives_its_figures_and_drops_working_measures():
    figures = crossings.read_log(CASES / "crossings_run_known.log")
    assert figures == {"decode_ns": 0.53036, "glitch_v": 0.0013427, "measure_failures": 0.0}


def test_garbled_figure_reads_failed():
    figures = crossings.read_log(CASES / "crossings_run_garbled.log")
    assert figures["leak1_na"] == 0.0981
    assert math.isnan(figures["leak0_na"])
    assert crossings.describe([figures["leak0_na"]]) == "failed"


def test_failed_measure_reads_failed():
    figures = crossings.read_log(CASES / "crossings_run_failed_measure.log")
    assert math.isnan(figures["t_wl"])


def test_log_without_figures_fails():
    with pytest.raises(crossings.ParseError, match="no line"):
        crossings.read_log(CASES / "crossings_run_silent.log")


def test_missing_log_fails():
    with pytest.raises(crossings.ParseError, match="No such file"):
        crossings.read_log(CASES / "crossings_run_absent.log")


def test_samples_read_as_a_range():
    assert crossings.describe([0.5, 0.25, 0.75]) == "0.25 to 0.75"
    assert crossings.describe([]) == "failed"


# RUN FOLDERS

def test_good_run_has_no_failure(tmp_path):
    result = fake_run(tmp_path, "crossings_console_passed.log", "crossings_run_known.log")
    assert result["failures"] == []
    assert result["figures"]["decode_ns"] == [0.53036]
    assert result["netlist"] == "schematic of bitcell"


def test_silent_run_is_a_failure(tmp_path):
    result = fake_run(tmp_path, "crossings_console_passed.log", "crossings_run_silent.log")
    assert any("no line" in failure for failure in result["failures"])


def test_garbled_run_is_a_failure(tmp_path):
    result = fake_run(tmp_path, "crossings_console_passed.log", "crossings_run_garbled.log")
    assert result["failures"] == ["leak0_na is not a number in every run"]


def test_garbled_values_table_is_a_failure(tmp_path):
    result = fake_run(tmp_path, "crossings_console_passed.log", "crossings_run_known.log", "crossings_values_garbled.csv")
    assert any("not a number" in failure for failure in result["failures"])


def test_missing_bench_is_reported(tmp_path):
    result = fake_run(tmp_path, "crossings_console_error.log", "crossings_run_known.log", code=2)
    assert result["failures"] == ["SIGNOFF ERROR: there is no bench decoder_mismatch; there are: smoke, march, read_access"]


def test_nothing_run_fails_and_says_so(tmp_path):
    note = tmp_path / "corners.rst"
    assert crossings.main(["--collect", "--out", str(tmp_path / "runs"), "--note", str(note)]) == 1
    text = note.read_text()
    assert "not run" in text
    assert "Every bench ran" not in text
