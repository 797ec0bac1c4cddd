import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import run_logic  # noqa: E402


def test_known_logs_give_their_counts():
    assert run_logic.count((CASES / "logic_known.log").read_text(), "failures") == 0
    assert run_logic.count((CASES / "logic_reset_known.log").read_text(), "reset_unknowns") == 0


def test_failing_bench_gives_its_count():
    assert run_logic.count((CASES / "logic_failing.log").read_text(), "failures") == 16


def test_missing_count_fails():
    with pytest.raises(ValueError):
        run_logic.count((CASES / "logic_missing.log").read_text(), "failures")


def test_garbled_count_fails():
    with pytest.raises(ValueError):
        run_logic.count((CASES / "logic_garbled.log").read_text(), "failures")


def test_fatal_run_fails_despite_its_count():
    with pytest.raises(ValueError):
        run_logic.count((CASES / "logic_fatal.log").read_text(), "failures")


def test_count_printed_twice_fails():
    with pytest.raises(ValueError):
        run_logic.count("failures = 0\nfailures = 0\n", "failures")
