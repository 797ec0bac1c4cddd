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
