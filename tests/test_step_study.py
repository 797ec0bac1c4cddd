import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import step_study  # noqa: E402


def test_known_log_gives_its_figures():
    found = step_study.figures((CASES / "step_study_known.log").read_text())
    assert found == {"access_ns": pytest.approx(1.4817), "failures": 0.0, "cell_failures": 0.0}


def test_missing_failure_counts_fail():
    with pytest.raises(ValueError):
        step_study.figures((CASES / "step_study_missing.log").read_text())


def test_garbled_figure_fails():
    with pytest.raises(ValueError):
        step_study.figures((CASES / "step_study_garbled.log").read_text())


def test_deviation_sign_and_size():
    assert step_study.deviation_pct(1.4817, 1.4572) == pytest.approx(1.681, abs=1e-3)
    assert step_study.deviation_pct(1.4572, 1.4817) == pytest.approx(-1.654, abs=1e-3)
    with pytest.raises(ValueError):
        step_study.deviation_pct(1.0, 0.0)


def test_table_holds_each_bench_to_its_own_reference_figure():
    results = [
        ("read_access", "slow", "trap_20ps", {"access_ns": 2.0, "failures": 0, "cell_failures": 0}, 400),
        ("read_access", "slow", "timing", {"access_ns": 2.02, "failures": 0, "cell_failures": 0}, 150),
        ("read_access", "fast", "timing", {"access_ns": 1.0, "failures": 0, "cell_failures": 0}, 150),
        ("power", "tt", "trap_20ps", {"active_mw": 0.8, "failures": 0, "cell_failures": 0}, 900),
        ("power", "tt", "function", {"active_mw": 0.792, "failures": 0, "cell_failures": 0}, 300),
    ]
    lines = step_study.table(results).splitlines()
    assert "| access_ns 2.0200 | +1.00 |" in lines[3]
    assert "| access_ns 1.0000 |  |" in lines[4]
    assert "| active_mw 0.7920 | -1.00 |" in lines[6]


def test_cases_keep_only_the_benches_and_settings_asked_for():
    chosen = step_study.cases(["trap_20ps"], ["power"])
    assert chosen == [("power", "tt", "trap_20ps")]
    assert all(run[0] == "read_access" for run in step_study.cases(list(step_study.SETTINGS), ["read_access"]))
