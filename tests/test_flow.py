"""Tests of the flow's slack and violation readers"""

import pytest

from measure import flow
from measure.flow import FlowError, count_markers, read_antenna_nets, read_slacks

REPORT = """Startpoint: periods[5]$_DFFE_PN0P_
           0.10   slack (MET)
figure slack slow setup 78.742
figure slack slow hold 0.378
figure slack fast setup 79.455
figure slack fast hold -0.021
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 4 pin violations.
"""

DRC = """violation type: Short
\tsrcs: net _123_ net _456_
\tbbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer Metal2
violation type: Cut Spacing
\tsrcs: net _123_
\tbbox = ( 11.1, 21.2 ) - ( 11.3, 21.4 ) on Layer Via1
"""


def test_slacks_are_read_per_corner_and_check():
    print("reading the slacks of a known report")
    slacks = read_slacks(REPORT)
    assert slacks[("slow", "setup")] == 78.742
    assert slacks[("slow", "hold")] == 0.378
    assert slacks[("fast", "setup")] == 79.455
    assert slacks[("fast", "hold")] == -0.021


def test_worst_slack_is_taken_in_either_order(tmp_path, monkeypatch, capsys):
    print("taking the worst slack with the corners in both orders")
    for slow_hold, fast_hold in ((0.4, -0.2), (-0.2, 0.4)):
        text = REPORT.replace("slow hold 0.378", f"slow hold {slow_hold}").replace(
            "fast hold -0.021", f"fast hold {fast_hold}")
        monkeypatch.setattr(flow, "flow", lambda work, text=text: (read_slacks(text), 2, read_antenna_nets(text)))
        assert flow.main() == 0
        lines = capsys.readouterr().out.splitlines()
        assert "hold_slack_ns = -0.200" in lines
        assert "setup_slack_ns = 78.742" in lines
        assert "violations = 5" in lines


def test_antenna_nets_are_counted_not_pins():
    print("reading the antenna summary")
    assert read_antenna_nets(REPORT) == 3


def test_router_markers_are_counted():
    print("counting DRC markers")
    assert count_markers(DRC) == 2
    assert count_markers("") == 0


@pytest.mark.parametrize("text", [
    "",
    REPORT.replace("figure slack fast hold -0.021\n", ""),
    REPORT.replace("-0.021", "INF"),
    REPORT.replace("-0.021", "1e30"),
    REPORT.replace("-0.021", "n/a"),
    REPORT.replace("figure slack slow hold 0.378", "figure slack slow 0.378"),
    REPORT + "figure slack slow setup 70.0\n",
])
def test_missing_or_garbled_slack_fails(text):
    print(f"reading a bad slack report of {len(text)} characters")
    with pytest.raises(FlowError):
        read_slacks(text)


def test_missing_antenna_summary_fails():
    print("reading a report without the antenna check")
    with pytest.raises(FlowError):
        read_antenna_nets(REPORT.replace("[INFO ANT-0002] Found 3 net violations.\n", ""))


def test_garbled_drc_report_fails():
    print("reading a DRC report that holds no marker")
    with pytest.raises(FlowError):
        count_markers("bbox = ( 1, 2 ) - ( 3, 4 )\n")


def test_missing_flow_home_fails(tmp_path, monkeypatch, capsys):
    print("running the flow without FLOW_HOME")
    monkeypatch.delenv("FLOW_HOME", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert flow.main() != 0
    assert "violations =" not in capsys.readouterr().out


def test_missing_openroad_fails(tmp_path, monkeypatch, capsys):
    print("running the flow with no OpenROAD")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "flow"))
    monkeypatch.setenv("OPENROAD_EXE", str(tmp_path / "openroad"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert flow.main() != 0
    assert "violations =" not in capsys.readouterr().out
