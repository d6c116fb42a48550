# Flow script tests

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("run_flow", ROOT / "flow" / "run_flow.py")
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)

NAMES = run_flow.STA_FIGURES
STA_TEXT = """Startpoint: held[0]
                                     0.585   slack (MET)
period_ns = 4.000000
derate_pct = 5.0
setup_slack_ns = 0.5850
hold_slack_ns = -0.0120
"""


def test_figures_known_answer():
    values = run_flow.read_figures(STA_TEXT, NAMES)
    assert values == {"period_ns": 4.0, "derate_pct": 5.0, "setup_slack_ns": 0.585,
                      "hold_slack_ns": -0.012}


@pytest.mark.parametrize("text", [
    STA_TEXT.replace("hold_slack_ns = -0.0120\n", ""),
    STA_TEXT + "setup_slack_ns = 0.1\n",
    STA_TEXT.replace("0.5850", "INF"),
    STA_TEXT.replace("0.5850", "1e+30"),
    "",
])
def test_figures_missing_or_garbled(text):
    with pytest.raises(run_flow.FlowError):
        run_flow.read_figures(text, NAMES)


def test_markers():
    report = ("violation type: Short\n  srcs: net1 net2\n  bbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n"
              "violation type: EOL\n  srcs: net3\n  bbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal3\n")
    assert run_flow.count_markers(report) == 2
    assert run_flow.count_markers("") == 0


def test_last_violation_count_in_both_orders():
    log = "[INFO DRT-0199]   Number of violations = {}.\n"
    assert run_flow.last_violation_count(log.format(9) + log.format(0)) == 0
    assert run_flow.last_violation_count(log.format(0) + log.format(4)) == 4


def test_routing_log_without_count():
    with pytest.raises(run_flow.FlowError):
        run_flow.last_violation_count("[INFO DRT-0198] Complete detail routing.\n")
