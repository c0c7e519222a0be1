"""Tests of the report parsing of the flow script (flow/flow.py)."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import flow  # noqa: E402

TIMING_LOG = """read_liberty /x/sg13g2_stdcell_slow_1p08V_125C.lib
          198.756   slack (MET)
slack = {slack}
max_slew_violations = 0
max_capacitance_violations = 2
"""

ROUTE_REPORT = """violation type: Short
\tsrcs: net12 net40
\tbbox = ( 30.1, 40.2 ) - ( 30.3, 40.4 ) on Layer Metal2
violation type: Cut Spacing
\tsrcs: net7
\tbbox = ( 50.1, 20.2 ) - ( 50.3, 20.4 ) on Layer Via1
"""

LYRDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories>
  <category><name>M1.b</name><description>Min. Metal1 space = 0.18</description></category>
  <category><name>M2.j/k</name><description>Global Metal2 density [%] = 35.00 .. 60.00</description></category>
  <category><name>AFil.g2/g3</name><description>Activ coverage ratio for any 800 x 800 um2 chip area</description></category>
 </categories>
 <items>
  <item><category>'M1.b'</category><values><value>edge-pair: (0,0;1,0)/(0,0.1;1,0.1)</value></values></item>
  <item><category>'M1.b'</category><values><value>edge-pair: (5,0;6,0)/(5,0.1;6,0.1)</value></values></item>
  <item><category>'M2.j/k'</category><values><value>polygon: (0,0;0,146;146,146;146,0)</value></values></item>
  <item><category>'AFil.g2/g3'</category><values><value>polygon: (0,0;0,146;146,146;146,0)</value></values></item>
 </items>
</report-database>
"""


@pytest.mark.parametrize("printed, value", [("198.7560", 198.756), ("-0.2150", -0.215), ("1.5e-03", 0.0015)])
def test_slack_known_answer_both_signs(printed, value):
    assert flow.figure(TIMING_LOG.format(slack=printed), "slack") == pytest.approx(value)


def test_counts_read_by_name():
    text = TIMING_LOG.format(slack="1.0")
    assert flow.figure(text, "max_slew_violations") == 0
    assert flow.figure(text, "max_capacitance_violations") == 2


@pytest.mark.parametrize("text", [
    "",
    TIMING_LOG.format(slack="nan"),
    TIMING_LOG.format(slack="INF"),
    TIMING_LOG.format(slack="1.0") + "slack = 2.0\n",
])
def test_missing_garbled_or_repeated_slack_fails(text):
    with pytest.raises(flow.FlowError):
        flow.figure(text, "slack")


def test_route_violations_known_answer():
    log = "[INFO DRT-0199]   Number of violations = 5.\n[INFO DRT-0199]   Number of violations = 2.\n"
    assert flow.route_violations(ROUTE_REPORT, log) == 2
    assert flow.route_violations("", log.replace("= 2.", "= 0.")) == 0


def test_route_report_that_disagrees_with_its_log_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations("", "[INFO DRT-0199]   Number of violations = 2.\n")
    with pytest.raises(flow.FlowError):
        flow.route_violations(ROUTE_REPORT, "detailed route stopped\n")


def test_klayout_items_split_from_density():
    assert flow.klayout_violations(LYRDB) == (2, 2)


@pytest.mark.parametrize("text", ["", LYRDB[:300], "<report-database></report-database>", "<html><items/></html>"])
def test_garbled_drc_report_fails(text):
    with pytest.raises(flow.FlowError):
        flow.klayout_violations(text)
