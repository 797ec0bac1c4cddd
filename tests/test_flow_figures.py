import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import flow_figures  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def test_clean_routing_has_no_violations():
    assert flow_figures.violations(case("flow_drc_clean.rpt"), case("flow_route_clean.log")) == 0


def test_violations_add_drc_entries_and_antenna_nets():
    assert flow_figures.violations(case("flow_drc_two.rpt"), case("flow_route_two.log")) == 3


def test_drc_report_must_match_the_router_count():
    with pytest.raises(ValueError):
        flow_figures.violations(case("flow_drc_clean.rpt"), case("flow_route_two.log"))


def test_garbled_drc_report_fails():
    with pytest.raises(ValueError):
        flow_figures.violations(case("flow_drc_garbled.rpt"), case("flow_route_clean.log"))


def test_missing_antenna_check_fails():
    with pytest.raises(ValueError):
        flow_figures.violations(case("flow_drc_clean.rpt"), case("flow_route_no_antenna.log"))


def test_worse_hold_printed_second_is_picked():
    assert flow_figures.worst_slack_ns(case("flow_sta_fast_known.rpt")) == pytest.approx(0.1082, abs=1e-4)


def test_worse_setup_printed_first_is_picked_with_its_sign():
    assert flow_figures.worst_slack_ns(case("flow_sta_setup_worse.rpt")) == pytest.approx(-0.0241, abs=1e-4)


def test_leakage_in_nanowatts():
    assert flow_figures.leakage_nw(case("flow_sta_fast_known.rpt")) == pytest.approx(374.441, abs=1e-3)


@pytest.mark.parametrize("name", ["flow_sta_no_hold.rpt", "flow_sta_garbled.rpt", "flow_sta_error.rpt"])
def test_broken_timing_report_fails(name):
    with pytest.raises(ValueError):
        flow_figures.worst_slack_ns(case(name))


def test_report_without_power_fails():
    with pytest.raises(ValueError):
        flow_figures.leakage_nw(case("flow_sta_no_power.rpt"))


def test_command_prints_the_four_figures(capsys):
    code = flow_figures.main([
        "--drc", str(CASES / "flow_drc_clean.rpt"),
        "--route-log", str(CASES / "flow_route_clean.log"),
        "--slow", str(CASES / "flow_sta_setup_worse.rpt"),
        "--fast", str(CASES / "flow_sta_fast_known.rpt"),
    ])
    assert code == 0
    assert capsys.readouterr().out.splitlines() == [
        "violations = 0",
        "slack_slow_ns = -0.0241",
        "slack_fast_ns = 0.1082",
        "sequencer_leakage_nw = 374.44",
    ]


def test_command_fails_on_a_missing_report(capsys):
    code = flow_figures.main([
        "--drc", str(CASES / "flow_drc_clean.rpt"),
        "--route-log", str(CASES / "flow_route_clean.log"),
        "--slow", str(CASES / "flow_sta_missing.rpt"),
        "--fast", str(CASES / "flow_sta_fast_known.rpt"),
    ])
    captured = capsys.readouterr()
    assert code != 0
    assert captured.out == ""
    assert "flow_sta_missing.rpt" in captured.err
