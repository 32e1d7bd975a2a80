import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import flow  # noqa: E402


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


# router report

ROUTER_MARKERS = """violation type: Short
\tsrcs: net12 net40
\tbbox = ( 30.5, 40.1 ) - ( 30.7, 40.3 ) on Layer Metal2
violation type: Metal Spacing
\tsrcs: net3 net9
\tbbox = ( 50.0, 20.0 ) - ( 50.2, 20.1 ) on Layer Metal3
violation type: Cut Spacing
\tsrcs: net7
\tbbox = ( 10.0, 12.0 ) - ( 10.2, 12.2 ) on Layer Via1
"""


def test_router_markers_counted(tmp_path):
    assert flow.route_violations(write(tmp_path, "drc.rpt", ROUTER_MARKERS)) == 3


def test_router_report_empty_is_clean(tmp_path):
    assert flow.route_violations(write(tmp_path, "drc.rpt", "")) == 0


def test_router_report_garbled_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.route_violations(write(tmp_path, "drc.rpt", "Segmentation fault\n"))


def test_router_report_missing_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.route_violations(str(tmp_path / "none.rpt"))


# antenna check

def test_antenna_last_check_counts(tmp_path):
    log = ("[INFO ANT-0002] Found 4 net violations.\n"
           "[INFO ANT-0001] Found 5 pin violations.\n"
           "[INFO ANT-0002] Found 2 net violations.\n")
    assert flow.antenna_violations(write(tmp_path, "route.log", log)) == 2


def test_antenna_check_absent_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.antenna_violations(write(tmp_path, "route.log", "[INFO DRT-0199] done\n"))


# KLayout report

LYRDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories><category><name>M1.b</name></category></categories>
 <cells><cell><name>kosdip_seq</name></cell></cells>
 <items>{}</items>
</report-database>
"""
ITEM = "<item><category>'{}'</category><cell>kosdip_seq</cell><values><value>box: (0,0;1,1)</value></values></item>"


def test_drc_items_counted_by_rule(tmp_path):
    items = ITEM.format("M1.b") * 2 + ITEM.format("M2.j/k")
    assert flow.drc_markers(write(tmp_path, "a.lyrdb", LYRDB.format(items))) == {"M1.b": 2, "M2.j/k": 1}


def test_drc_clean(tmp_path):
    assert flow.drc_markers(write(tmp_path, "a.lyrdb", LYRDB.format(""))) == {}


def test_drc_item_without_rule_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.drc_markers(write(tmp_path, "a.lyrdb", LYRDB.format(ITEM.format(""))))


def test_drc_truncated_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.drc_markers(write(tmp_path, "a.lyrdb", LYRDB.format(ITEM.format("M1.b"))[:200]))


def test_drc_without_items_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.drc_markers(write(tmp_path, "a.lyrdb", "<report-database></report-database>"))


def test_drc_report_missing_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.drc_markers(str(tmp_path / "none.lyrdb"))


# metal filler

FILLER = """\tdistances = {
\t\t'distance_m1' => 1.5,
\t\t'distance_m2' => 1.5,
\t\t'distance_m3' => 2.0,
\t\t'distance_m4' => 2.0,
\t\t'distance_m5' => 2.0
\t}
\tdistance_m1_s = distances['distance_m1']
"""


def test_filler_space_set_on_every_layer():
    text = flow.metal_filler(FILLER, 0.8)
    assert text.count("=> 0.8") == 5
    assert "1.5" not in text and "2.0" not in text
    assert "distance_m1_s = distances['distance_m1']" in text


def test_filler_space_set_in_any_order():
    lines = FILLER.splitlines()
    shuffled = "\n".join([lines[0]] + lines[5:0:-1] + lines[6:]) + "\n"
    assert flow.metal_filler(shuffled, 0.8).count("=> 0.8") == 5


@pytest.mark.parametrize("text", [
    FILLER.replace("\t\t'distance_m5' => 2.0\n", ""),
    FILLER.replace("'distance_m4'", "'distance_m3'"),
    FILLER + "\t\t'distance_m2' => 1.5\n",
    "",
])
def test_filler_without_five_defaults_fails(text):
    with pytest.raises(flow.FlowError):
        flow.metal_filler(text, 0.8)


def test_filler_space_below_rule_fails():
    with pytest.raises(flow.FlowError):
        flow.metal_filler(FILLER, 0.4)


# slack

def test_worst_is_hold():
    assert flow.worst_slack("setup 9.048\nhold 0.376\n") == (9.048, 0.376, 0.376)


def test_worst_is_setup():
    assert flow.worst_slack("hold 0.5\nsetup -0.25\n") == (-0.25, 0.5, -0.25)


def test_negative_hold_kept():
    assert flow.worst_slack("setup 3.0\nhold -0.02\n")[2] == -0.02


@pytest.mark.parametrize("text", [
    "setup 9.0\n",
    "setup 9.0\nhold abc\n",
    "setup 1e+30\nhold 0.2\n",
    "setup 9.0\nhold nan\n",
    "setup 9.0\nhold 0.2\nhold 0.1\n",
    "",
])
def test_slack_unreadable_fails(text):
    with pytest.raises(flow.FlowError):
        flow.worst_slack(text)


def test_timing_setup_warning_fails(tmp_path):
    path = write(tmp_path, "check.txt", "Warning: There is 1 unclocked register/latch pin.\n")
    with pytest.raises(flow.FlowError):
        flow.check_clean(path)
    flow.check_clean(write(tmp_path, "clean.txt", ""))


# steps

def test_failed_step_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.run(["false"], str(tmp_path / "step.log"), dict(os.environ))
    flow.run(["true"], str(tmp_path / "step.log"), dict(os.environ))


def test_slack_rounded_down():
    assert flow.rounded_down(0.0996) == "0.099"
    assert flow.rounded_down(-0.0004) == "-0.001"
    assert flow.rounded_down(9.0475) == "9.047"
