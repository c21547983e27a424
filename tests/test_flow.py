# ============================================================================
# test_flow.py         figures read from the OpenROAD flow's reports
# ============================================================================

from pathlib import Path

import pytest

from tuned_column import flow

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def corners(*names):
    return {name: flow.corner_figures(case(f"flow_{name}.log"), power=name == "typical") for name in names}


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_slack_is_read_exactly_with_its_sign():
    assert flow.worst_slack(case("flow_slow.log"), "max") == 28.3996
    assert flow.worst_slack(case("flow_slow.log"), "min") == 0.6379
    assert flow.worst_slack(case("flow_fast.log"), "min") == -0.125


def test_power_is_read_in_microwatts():
    text = case("flow_typical.log")
    assert flow.power_uw(text, "Total") == pytest.approx(6.8938, abs=1e-4)
    assert flow.power_uw(text, "Clock") == pytest.approx(5.6967, abs=1e-4)


def test_size_is_read():
    figures = corners("typical")["typical"]
    assert figures["cells"] == 244
    assert figures["area_um2"] == 2541


def test_electrical_violators_are_counted():
    assert flow.electrical_violations(case("flow_slow.log")) == 1
    assert flow.electrical_violations(case("flow_fast.log")) == 0


def test_antenna_nets_and_pins_are_apart():
    assert flow.antenna_violations(case("flow_fast.log")) == (2, 3)


def test_router_violations_agree_with_its_log():
    assert flow.router_violations(case("flow_route_drc.rpt"), case("flow_route.log")) == 2


def test_clean_router_report_is_zero():
    log = "[INFO DRT-0199]   Number of violations = 0.\n"
    assert flow.router_violations("", log) == 0


# ----------------------------------------------------------------------------
# Worst of the corners
# ----------------------------------------------------------------------------
def test_worst_slack_in_both_orders():
    found = corners("slow", "fast")
    assert flow.worst(found, "setup_slack_ns") == 28.3996
    assert flow.worst(found, "hold_slack_ns") == -0.125
    swapped = {"slow": found["fast"], "fast": found["slow"]}
    assert flow.worst(swapped, "setup_slack_ns") == 28.3996
    assert flow.worst(swapped, "hold_slack_ns") == -0.125


def test_violations_add_router_antenna_and_electrical():
    found = corners("slow", "fast")
    # two router entries, two antenna nets in the fast report, one slew in the slow one
    assert flow.violations(found, 2) == 2 + 2 + 1
    assert flow.violations({"slow": found["fast"], "fast": found["slow"]}, 2) == 2 + 2 + 1
    found["fast"]["antenna_nets"] = 0
    assert flow.violations(found, 0) == 1


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------
def test_missing_corner_fails():
    found = corners("slow")
    with pytest.raises(flow.FlowError, match="fast"):
        flow.worst(found, "setup_slack_ns")
    with pytest.raises(flow.FlowError, match="fast"):
        flow.violations(found, 0)


def test_garbled_report_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_figures(case("flow_garbled.log"))


def test_empty_report_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_figures("")


def test_unconstrained_endpoint_fails():
    with pytest.raises(flow.FlowError, match="unconstrained"):
        flow.corner_figures(case("flow_unconstrained.log"))


def test_infinite_slack_fails():
    with pytest.raises(flow.FlowError, match="not finite"):
        flow.worst_slack("worst slack max 1e+30\n", "max")


def test_power_row_missing_fails():
    with pytest.raises(flow.FlowError, match="Total"):
        flow.corner_figures(case("flow_slow.log"), power=True)


def test_router_report_against_other_log_fails():
    log = "[INFO DRT-0199]   Number of violations = 0.\n"
    with pytest.raises(flow.FlowError, match="2 violations"):
        flow.router_violations(case("flow_route_drc.rpt"), log)
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.router_violations("", "")
    with pytest.raises(flow.FlowError, match="unparsed"):
        flow.router_violations("Error: detailed routing stopped\n", case("flow_route.log"))


def test_bench_exits_non_zero_without_flow(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nowhere"))
    assert flow.main([str(tmp_path / "run")]) == 1
    assert "flow failed" in capsys.readouterr().err


def test_bench_exits_non_zero_when_reports_are_missing(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(flow, "run_flow", lambda work, log: work.mkdir(parents=True))
    assert flow.main([str(tmp_path / "run")]) == 1
    assert "left no" in capsys.readouterr().err
