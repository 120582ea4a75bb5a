"""Report parsing of the logic's OpenROAD flow script."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("flow", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

CHECKS = """corner slow setup_slack_ns 58.7591 hold_slack_ns 0.2607
corner fast setup_slack_ns 59.4953 hold_slack_ns -0.1105
antenna_nets 2
signal_nets 1376
unrouted_nets 1
"""


def test_checks_read():
    print("final checks with unequal slack at the two corners")
    slack, counts = flow.flow_checks(CHECKS)
    assert slack["slow"] == (58.7591, 0.2607)
    assert slack["fast"] == (59.4953, -0.1105)
    assert counts == {"antenna_nets": 2, "signal_nets": 1376, "unrouted_nets": 1}


def test_checks_corner_order():
    print("fast corner reported first")
    lines = CHECKS.splitlines()
    slack, _ = flow.flow_checks("\n".join([lines[1], lines[0]] + lines[2:]))
    assert slack["slow"][1] == 0.2607
    assert slack["fast"][1] == -0.1105


@pytest.mark.parametrize("text", [
    CHECKS.replace("corner fast", "corner typical"),
    CHECKS.replace("0.2607", "n/a"),
    CHECKS.replace("antenna_nets 2\n", ""),
    CHECKS.replace("unrouted_nets 1\n", "unrouted_nets 1\nunrouted_nets 0\n"),
    CHECKS.replace("signal_nets 1376", "signal_nets 0"),
    CHECKS + "corner slow setup_slack_ns 1.0 hold_slack_ns 1.0\n",
    CHECKS + "worst slack 3.2\n",
    "",
])
def test_checks_garbled(text):
    print(f"garbled final checks: {text[-50:]!r}")
    with pytest.raises(flow.FlowError):
        flow.flow_checks(text)


DRC_ENTRY = "violation type: Metal Spacing\n\tsrcs: net:_1 net:_2\n\tbbox = (1, 2) - (3, 4) on Layer Metal2\n"


def test_route_violations_last_count():
    print("router counts 185 and then 0, with an empty report")
    log = "[INFO DRT-0199]   Number of violations = 185.\n[INFO DRT-0199]   Number of violations = 0.\n"
    assert flow.route_violations(log, "") == 0


def test_route_violations_larger_of_two():
    print("router count 1 against three report entries, and 4 against two")
    assert flow.route_violations("Number of violations = 1.\n", DRC_ENTRY * 3) == 3
    assert flow.route_violations("Number of violations = 4.\n", DRC_ENTRY * 2) == 4


def test_route_violations_missing():
    print("route log without a count")
    with pytest.raises(flow.FlowError):
        flow.route_violations("[INFO DRT-0195] Start detailed routing.\n", "")


def test_parasitics_missing_names():
    print("final STA that lost a net of the SPEF")
    log = ("[INFO RCX-0045] Extract 1376 nets, 7515 rsegs, 7515 caps, 9702 ccs\n"
           "[WARNING STA-1650] /w/6_final.spef line 55962, net clkbuf_5_31__f_din\\[0\\] not found.\n")
    with pytest.raises(flow.FlowError):
        flow.check_parasitics(log)
    flow.check_parasitics(log.splitlines()[0])


def test_parasitics_not_extracted():
    print("final report without extraction")
    with pytest.raises(flow.FlowError):
        flow.check_parasitics("Falling back to global route-based estimates.\n")


def test_derates():
    print("final SDC with and without the late derate")
    both = "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"
    flow.check_derates(both)
    with pytest.raises(flow.FlowError):
        flow.check_derates(both.splitlines()[0])


def test_missing_report(tmp_path):
    print("missing report")
    with pytest.raises(flow.FlowError):
        flow.read(str(tmp_path / "6_flow_checks.rpt"))
