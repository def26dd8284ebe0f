import json

import pytest

from synthetic import script

flow = script("benches/flow.py")

CORNERS = """parasitics: 6_final.spef
setup_slack_slow_ns = 0.9493
hold_slack_slow_ns = 0.0637
setup_slack_fast_ns = 1.4227
hold_slack_fast_ns = -0.0163
"""


def test_corner_slacks_read_each_figure_with_its_sign():
    found = flow.corner_slacks(CORNERS)
    assert found == {"setup_slack_slow_ns": 0.9493, "hold_slack_slow_ns": 0.0637,
                     "setup_slack_fast_ns": 1.4227, "hold_slack_fast_ns": -0.0163}
    assert flow.parasitics(CORNERS) == "6_final.spef"


@pytest.mark.parametrize("text", [
    CORNERS.replace("hold_slack_fast_ns = -0.0163\n", ""),
    CORNERS.replace("0.9493", "0.9x93"),
    CORNERS + "setup_slack_slow_ns = 1.0\n",
    CORNERS + "worst_slack = 1.0\n",
    "",
])
def test_corner_slacks_refuse_a_garbled_or_short_report(text):
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(text)


def test_parasitics_must_be_named():
    with pytest.raises(flow.FlowError):
        flow.parasitics(CORNERS.replace("parasitics: 6_final.spef\n", ""))


VIOLATION = """violation type: Short
    srcs: net1 net2
    bbox = ( 1.0, 2.0 ) - ( 1.1, 2.1 ) on Layer M2
"""


def test_route_violations_agree_with_the_router():
    assert flow.route_violations("", json.dumps({"detailedroute__route__drc_errors": 0})) == 0
    assert flow.route_violations(VIOLATION * 3, json.dumps({"detailedroute__route__drc_errors": 3})) == 3


@pytest.mark.parametrize("report, metrics", [
    (VIOLATION, json.dumps({"detailedroute__route__drc_errors": 0})),
    ("", json.dumps({"detailedroute__route__drc_errors": 2})),
    ("garbled text\n", json.dumps({"detailedroute__route__drc_errors": 0})),
    ("", "{not json"),
    ("", json.dumps({"other": 0})),
])
def test_route_violations_refuse_disagreement_and_garbling(report, metrics):
    with pytest.raises(flow.FlowError):
        flow.route_violations(report, metrics)


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read(tmp_path / "5_route_drc.rpt")
