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
    assert delays(sdc) == {"max": pytest.approx(1.1), "min": pytest.approx(0.1)}


# RECORD REPLAY
# Ring A at phases 0, 10 and 20, ring B at 20, 31 and 1: advances 10 and 10 against 11
# and 2, so the second code is clamped towards ring A.
WORDS = [(0b1010101010101011, 0b0101010101001010),
         (0b1010110101010101, 0b1010101010101010),
         (0b0101010101001010, 0b1010101010101001)]


def test_record_words_in_bit_order():
    words = flow.record_words(flow.RECORD)
    assert len(words) == 129
    assert words[0] == (0b1010101011010101, 0b1010101011010101)


def test_expected_outputs_clamp_towards_the_fast_ring():
    assert flow.expected_outputs(WORDS) == [(-1, False), (31, True)]
    swapped = [(b, a) for a, b in WORDS]
    assert flow.expected_outputs(swapped) == [(1, False), (-31, True)]


def test_expected_outputs_garbled_word_fails():
    with pytest.raises(flow.FlowError):
        flow.expected_outputs([(0b1010101010101011, 0b0110011001100110)] + WORDS)


def test_functional_cells_drop_timing():
    text = flow.functional_cells((CASES / "flow_cells.v").read_text())
    assert "specify" not in text and "delayed_" not in text
    assert "ihp_dff_r (int_fwire_IQ, notifier, CLK, D, int_fwire_r, xcr_0);" in text
    assert "not (Y, A);" in text


def test_functional_cells_without_timing_or_flop_fails():
    text = (CASES / "flow_cells.v").read_text()
    with pytest.raises(flow.FlowError):
        flow.functional_cells(text.replace("specify", "").replace("endspecify", ""))
    with pytest.raises(flow.FlowError):
        flow.functional_cells(text.replace("sg13g2_dfrbpq_1", "sg13g2_dfrbp_1"))
    with pytest.raises(flow.FlowError):
        flow.functional_cells("")


def test_replay_bench_window():
    bench = flow.replay_bench(WORDS * 43, 16)
    assert "words[0] = 32'haaab554a;" in bench
    assert "words[128] = 32'h554aaaa9;" in bench
    # 113 cycles of 2 ns from just after the falling edge that precedes word 16
    assert "#32.25 $dumpfile" in bench
    assert "#226.0 $dumpall" in bench


def outputs(rows):
    return "".join(f"{edge} {valid} {ovr} {code}\n" for edge, valid, ovr, code in rows)


def test_check_replay_counts_mismatches():
    # After edge n the outputs hold the pair that ends with word n - 3.
    expected = [(-1, False), (31, True), (5, False)]
    good = [(0, 0, 0, 0), (1, 0, 0, 0), (2, 1, 0, 0), (3, 1, 0, 0), (4, 1, 0, -1), (5, 1, 1, 31)]
    assert flow.check_replay(outputs(good), expected, 2, 6) == 0
    wrong_code = good[:4] + [(4, 1, 0, 1), (5, 1, 1, 31)]
    assert flow.check_replay(outputs(wrong_code), expected, 2, 6) == 1
    wrong_ovr = good[:5] + [(5, 1, 0, 31)]
    assert flow.check_replay(outputs(wrong_ovr), expected, 2, 6) == 1


def test_check_replay_invalid_missing_or_garbled_fails():
    expected = [(-1, False), (31, True)]
    rows = [(0, 0, 0, 0), (1, 0, 0, 0), (2, 1, 0, 0), (3, 1, 0, 0), (4, 1, 0, -1)]
    with pytest.raises(flow.FlowError):
        flow.check_replay(outputs(rows[:3] + [(3, 0, 0, 0)] + rows[4:]), expected, 2, 5)
    with pytest.raises(flow.FlowError):
        flow.check_replay(outputs(rows[:4]), expected, 2, 5)
    with pytest.raises(flow.FlowError):
        flow.check_replay(outputs(rows) + "5 1 x 0\n", expected, 2, 5)
    with pytest.raises(flow.FlowError):
        flow.check_replay("", expected, 2, 5)


def test_unannotated_pins():
    assert flow.unannotated_pins("vcd          2062\nunannotated     0\n") == 0
    assert flow.unannotated_pins("vcd          2050\nunannotated    12\n") == 12
    with pytest.raises(flow.FlowError):
        flow.unannotated_pins("Annotated 2062 pin activities.\n")
