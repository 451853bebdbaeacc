import importlib.util
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("flow", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)


def delays(sdc):
    found = {}
    for line in sdc.splitlines():
        match = re.match(r"set_input_delay -clock clk -clock_fall -(max|min) ([0-9.-]+) \$samplers", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


# ROUTE VIOLATIONS
def test_route_violations_read_from_metrics():
    assert flow.route_violations(CASES / "flow_route.json") == 2


def test_route_violations_missing_key_fails(tmp_path):
    path = tmp_path / "route.json"
    path.write_text('{"detailedroute__route__drc_errors__iter:0": 0}')
    with pytest.raises(flow.FlowError):
        flow.route_violations(path)


def test_route_violations_garbled_or_missing_file_fails(tmp_path):
    path = tmp_path / "route.json"
    path.write_text('{"detailedroute__route__drc_errors": 0')
    with pytest.raises(flow.FlowError):
        flow.route_violations(path)
    with pytest.raises(flow.FlowError):
        flow.route_violations(tmp_path / "none.json")


# STA FIGURES
def test_sta_figures_known_values():
    text = (CASES / "flow_sta.log").read_text()
    figures = flow.sta_figures(text, ("setup", "hold", "insertion_min", "insertion_max"))
    assert figures["setup"] == pytest.approx(0.76096)
    assert figures["hold"] == pytest.approx(-0.02466)
    assert figures["insertion_max"] == pytest.approx(0.25709)


def test_sta_figures_missing_or_garbled_fails():
    text = (CASES / "flow_sta.log").read_text()
    with pytest.raises(flow.FlowError):
        flow.sta_figures(text.replace("flow_sta hold -0.02466", "flow_sta hold nan?"), ("setup", "hold"))
    with pytest.raises(flow.FlowError):
        flow.sta_figures(text, ("setup", "power_w"))
    with pytest.raises(flow.FlowError):
        flow.sta_figures(text + "flow_sta setup 0.5\n", ("setup",))
    with pytest.raises(flow.FlowError):
        flow.sta_figures("", ("setup",))


def test_worst_case_in_both_orders():
    first = {"case": "slow_55", "setup": 0.21, "hold": 0.30}
    second = {"case": "fast_45", "setup": 0.56, "hold": -0.12}
    assert flow.worst([first, second], "setup")["case"] == "slow_55"
    assert flow.worst([second, first], "setup")["case"] == "slow_55"
    assert flow.worst([first, second], "hold")["case"] == "fast_45"
    assert flow.worst([second, first], "hold")["case"] == "fast_45"
    with pytest.raises(flow.FlowError):
        flow.worst([], "setup")


# CONSTRAINTS
def test_case_constraints_launch_on_falling_edge():
    sdc = flow.constraints(0.55, 0.83, 0.2)
    assert "-period 2.0 -waveform {0 1.100}" in sdc
    assert delays(sdc) == {"max": pytest.approx(0.83), "min": pytest.approx(0.2)}
    assert "set_timing_derate -early 0.95" in sdc
    assert "set_timing_derate -late 1.05" in sdc


def test_flow_constraints_fold_both_duty_cases():
    # A 50% clock with the QA/QB delays moved by 0.1 ns gives the 0.9 ns low phase of
    # 55% duty to setup and the 0.9 ns high phase of 45% duty to hold.
    sdc = flow.flow_constraints()
    assert "-waveform {0 1.000}" in sdc
    assert delays(sdc) == {"max": pytest.approx(0.93), "min": pytest.approx(0.1)}
