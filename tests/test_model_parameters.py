import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import model_parameters  # noqa: E402


def block(name="model_blocks_known.log"):
    return model_parameters.figures((CASES / name).read_text(), model_parameters.block_names())


def leakage():
    return model_parameters.figures((CASES / "model_leakage_known.log").read_text(),
                                    list(model_parameters.LEAKAGES))


def test_known_logs_give_their_parameters():
    found = model_parameters.parameters(block(), leakage())
    expected = {"CLOCK_NS": 0.3, "PREDECODE_NS": 0.25, "REPLICA_NS": 0.25, "WORDLINE_NS": 0.2,
                "BITLINE_NS": 0.5, "OUTPUT_RISE_NS": 0.1, "OUTPUT_FALL_NS": 0.2,
                "CLOCK_ENERGY_PJ": 3.6, "READ_ENERGY_PJ": 4.5, "WRITE_ENERGY_PJ": 1.8,
                "ARRAY_LEAKAGE_NA": 3.84, "HEADER_LEAKAGE_NA": 0.004}
    assert found == pytest.approx(expected, abs=1e-9)
    assert model_parameters.access_ns(found, "one") == pytest.approx(1.6)
    assert model_parameters.access_ns(found, "zero") == pytest.approx(1.7)


def test_shared_stage_takes_the_slower_read_in_either_order():
    values = block()
    swapped = dict(values)
    for crossing in model_parameters.CROSSINGS:
        offset = values["zero_clock_ns"] - values["one_clock_ns"]
        swapped[f"one_{crossing}_ns"] = values[f"zero_{crossing}_ns"] - offset
        swapped[f"zero_{crossing}_ns"] = values[f"one_{crossing}_ns"] + offset
    for start, end in (("clock", "phase"), ("phase", "lines"), ("lines", "wlen"),
                       ("wlen", "wordline"), ("wordline", "latch")):
        first = model_parameters.shared_stage(values, start, end)
        second = model_parameters.shared_stage(swapped, start, end)
        assert first == pytest.approx(second)
        assert first == pytest.approx(max(model_parameters.stage(values, read, start, end)
                                          for read in model_parameters.READS))


def test_stage_out_of_order_fails():
    values = block()
    values["one_wlen_ns"] = values["one_lines_ns"] - 0.01
    with pytest.raises(ValueError):
        model_parameters.parameters(values, leakage())


def test_garbled_figure_fails():
    with pytest.raises(ValueError):
        block("model_blocks_garbled.log")


def test_missing_figure_fails():
    with pytest.raises(ValueError):
        block("model_blocks_missing.log")


def test_failed_block_run_fails():
    with pytest.raises(ValueError):
        model_parameters.parameters(block("model_blocks_failed.log"), leakage())


def test_header_names_each_parameter(tmp_path):
    output = tmp_path / "model_parameters.svh"
    code = model_parameters.main([str(CASES / "model_blocks_known.log"),
                                  str(CASES / "model_leakage_known.log"), str(output), "--corner", "tt"])
    assert code == 0
    text = output.read_text()
    assert "localparam real BITLINE_NS = 0.5;" in text
    assert "localparam real ARRAY_LEAKAGE_NA = 3.84;" in text


def test_missing_log_fails(tmp_path):
    code = model_parameters.main([str(tmp_path / "absent.log"), str(CASES / "model_leakage_known.log"),
                                  str(tmp_path / "out.svh"), "--corner", "tt"])
    assert code == 1


def test_model_error_either_way():
    import model_bench
    assert model_bench.error_pct(1.404, 1.445) == pytest.approx(2.8374, abs=1e-4)
    assert model_bench.error_pct(1.486, 1.445) == pytest.approx(2.8374, abs=1e-4)
    assert model_bench.error_pct(2.89, 1.445) == pytest.approx(100.0)
    with pytest.raises(ValueError):
        model_bench.error_pct(1.4, 0.0)
