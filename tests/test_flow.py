# ------------------------------------------------------------------------------------------------
# tests/test_flow.py: the flow bench's report parsing and worst-corner picks
# ------------------------------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
_spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(flow)
FlowError = flow.FlowError


def report_text():
    return (CASES / "flow_report.log").read_text()


def case(name):
    return (CASES / name).read_text()


def figures(text=None, log="flow_route_clean.log", drc="flow_route_drc_empty.rpt"):
    return flow.figures(flow.parse_report(report_text() if text is None else text), case(log), case(drc))


# ---- known answers ------------------------------------------------------------------------------

def test_report_known_answers():
    fig = figures()
    assert fig["setup_slack_slow_ns"] == pytest.approx(0.027928)      # 27.928 ps, not 27.9 ns
    assert fig["setup_slack_fast_ns"] == pytest.approx(0.221029)
    assert fig["hold_slack_slow_ns"] == pytest.approx(0.062134)
    assert fig["hold_slack_fast_ns"] == pytest.approx(0.026322)
    assert fig["setup_slack_ns"] == pytest.approx(0.027928)           # slow is the worse
    assert fig["hold_slack_ns"] == pytest.approx(0.026322)            # fast is the worse
    assert fig["gray_slack_ns"] == pytest.approx(1.440568)
    assert fig["rel_early_slack_ns"] == pytest.approx(1.586476)
    assert fig["route_violations"] == 0
    assert fig["die_width_um"] == pytest.approx(50.995)
    assert fig["die_area_um2"] == pytest.approx(50.995 * 50.995)
    assert fig["core_area_um2"] == pytest.approx(48.924 * 48.87)
    assert fig["cells"] == 7019 and fig["tap_cells"] == 453 and fig["fill_cells"] == 14264
    assert fig["cell_area_um2"] == pytest.approx(780.467)
    assert fig["power_mw"] == pytest.approx(1.070537)


def test_negative_slack_keeps_its_sign():
    fig = figures(report_text().replace("setup_slack fast 221.029 ps", "setup_slack fast -12.5 ps"))
    assert fig["setup_slack_fast_ns"] == pytest.approx(-0.0125)
    assert fig["setup_slack_ns"] == pytest.approx(-0.0125)


def test_unit_ns_and_ps():
    fig = figures(report_text().replace("hold_slack slow 62.134 ps", "hold_slack slow 0.062134 ns"))
    assert fig["hold_slack_slow_ns"] == pytest.approx(0.062134)
    fig = figures(report_text().replace("power fast 1.070537 mW", "power fast 1070.537 uW"))
    assert fig["power_mw"] == pytest.approx(1.070537)


# ---- worst of slow and fast, both orders --------------------------------------------------------

def test_worst_both_orders():
    assert flow.worst({"slow": -0.01, "fast": 0.2}) == -0.01
    assert flow.worst({"slow": 0.2, "fast": -0.01}) == -0.01


def test_worst_swapped_corners():
    text = report_text()
    swapped = (text.replace("setup_slack slow 27.928", "setup_slack slow X")
               .replace("setup_slack fast 221.029", "setup_slack slow 221.029")
               .replace("setup_slack slow X", "setup_slack fast 27.928")
               .replace("hold_slack slow 62.134", "hold_slack slow Y")
               .replace("hold_slack fast 26.322", "hold_slack slow 26.322")
               .replace("hold_slack slow Y", "hold_slack fast 62.134"))
    fig = figures(swapped)
    assert fig["setup_slack_fast_ns"] == pytest.approx(0.027928)
    assert fig["setup_slack_ns"] == pytest.approx(0.027928)
    assert fig["hold_slack_slow_ns"] == pytest.approx(0.026322)
    assert fig["hold_slack_ns"] == pytest.approx(0.026322)


def test_worst_needs_both_corners():
    with pytest.raises(FlowError):
        flow.worst({"slow": 0.1})
    with pytest.raises(FlowError):
        figures(report_text().replace("kilnpll hold_slack fast 26.322 ps\n", ""))


# ---- the router's violations --------------------------------------------------------------------

def test_route_violations_left():
    assert flow.route_violations(case("flow_route_left.log"), case("flow_route_drc_4.rpt")) == 4
    assert figures(log="flow_route_left.log", drc="flow_route_drc_4.rpt")["route_violations"] == 4


@pytest.mark.parametrize("log, drc", [
    ("flow_route_left.log", "flow_route_drc_3.rpt"),        # log and report disagree
    ("flow_route_clean.log", "flow_route_drc_4.rpt"),
    ("flow_route_unfinished.log", "flow_route_drc_empty.rpt"),
])
def test_route_violations_that_fail(log, drc):
    with pytest.raises(FlowError):
        flow.route_violations(case(log), case(drc))


def test_route_log_with_no_count():
    with pytest.raises(FlowError):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n", "")


# ---- missing and garbled reports ----------------------------------------------------------------

@pytest.mark.parametrize("old, new", [
    ("setup_slack slow 27.928 ps", "setup_slack slow 27,928 ps"),      # garbled number
    ("setup_slack slow 27.928 ps", "setup_slack slow 27.928 us"),      # unknown unit
    ("setup_slack slow 27.928 ps", "setup_slack slow 27.928"),         # no unit
    ("kilnpll cells 7019\n", "kilnpll cells 7019\nkilnpll cells 7020\n"),   # given twice
    ("kilnpll cells 7019", "kilnpll cells 70.5"),                      # not a count
    ("die_size 50.995 50.995 um", "die_size 50.995 um"),               # one side only
    ("gray_max_delay_paths fast 10", "gray_max_delay_paths fast 0"),   # max delay dropped
    ("rel_early_capture slow 2000.000", "rel_early_capture slow 4000.000"),   # a full cycle
    ("unannotated_loaded_drivers 0", "unannotated_loaded_drivers 3"),
    ("kilnpll power fast 1.070537 mW\n", ""),                          # missing
    ("kilnpll fill_cells 14264\n", ""),                                # missing
])
def test_bad_report_fails(old, new):
    text = report_text()
    assert old in text
    with pytest.raises(FlowError):
        figures(text.replace(old, new))


def test_empty_report_fails():
    with pytest.raises(FlowError):
        flow.parse_report("OpenROAD 26Q2\nError: report.tcl, 12\n")


def test_missing_file_fails(tmp_path):
    with pytest.raises(FlowError):
        flow.read(tmp_path / "5_route_drc.rpt")
