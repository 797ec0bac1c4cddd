import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import logical_effort  # noqa: E402


def run(path):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "logical_effort.py"), str(path)],
                          capture_output=True, text=True)


def test_known_table_is_recovered():
    delays, inputs = logical_effort.read_table(CASES / "gate_delay_known.log")
    tau, parameters = logical_effort.fit(delays)
    assert tau == pytest.approx(10.0, rel=0.02)
    assert parameters["inv"] == pytest.approx((1.0, 2.0), rel=0.02)
    assert parameters["nand3"] == pytest.approx((1.5, 3.5), rel=0.02)
    assert parameters["dynamic"] == pytest.approx((0.6, 3.0), rel=0.02)
    assert inputs == {"inv": 1.6, "nand3": 2.9, "dynamic": 1.25}


def test_chain_of_inverters_has_equal_efforts():
    parameters = {"inv": (1.0, 2.0)}
    cins, efforts = logical_effort.size_path([("inv", 1, 0.0)] * 3, 1.0, 64.0, parameters)
    assert cins == pytest.approx([1.0, 4.0, 16.0], rel=1e-3)
    assert efforts == pytest.approx([4.0, 4.0, 4.0], rel=1e-3)


def test_branch_multiplies_the_load():
    parameters = {"inv": (1.0, 2.0)}
    cins, efforts = logical_effort.size_path([("inv", 4, 0.0), ("inv", 1, 0.0)], 1.0, 16.0, parameters)
    assert cins == pytest.approx([1.0, 2.0], rel=1e-3)
    assert efforts == pytest.approx([8.0, 8.0], rel=1e-3)


def test_whole_run_prints_fit_and_sizes():
    result = run(CASES / "gate_delay_known.log")
    assert result.returncode == 0, result.stderr
    assert "tau_ps = 10.00" in result.stdout
    assert "nand3_g = 1.500" in result.stdout
    assert "row_driver" in result.stdout


@pytest.mark.parametrize("case, message", [
    ("gate_delay_garbled.log", "not a number"),
    ("gate_delay_missing.log", "nand3"),
    ("no_such.log", "cannot read"),
])
def test_bad_input_fails(case, message):
    result = run(CASES / case)
    assert result.returncode != 0
    assert message in result.stderr


def test_failed_measures_fail(tmp_path):
    text = (CASES / "gate_delay_known.log").read_text().replace("measure_failures = 0", "measure_failures = 2")
    (tmp_path / "run.log").write_text(text)
    result = run(tmp_path / "run.log")
    assert result.returncode != 0
    assert "failed measures" in result.stderr


@pytest.mark.parametrize("gate, what", [("inv", "tau"), ("dynamic", "g is")])
def test_falling_table_fails(tmp_path, gate, what):
    lines = []
    for line in (CASES / "gate_delay_known.log").read_text().splitlines():
        if line.startswith(f"{gate}_h"):
            name, value = line.split(" = ")
            fanout = int(name.split("_h")[1].split("_")[0])
            line = f"{name} = {100 - 5 * fanout}"
        lines.append(line)
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    result = run(tmp_path / "run.log")
    assert result.returncode != 0
    assert what in result.stderr
