# ---------------------------------------------------------------------------
# test_flow.py    figures of the routed control logic
# ---------------------------------------------------------------------------

import json
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "scripts"))
import flow  # noqa: E402

SLACKS = """slow   setup  96.1258
slow   hold   0.3663
fast   setup  98.4095
fast   hold   0.1226
"""

METRICS = {
    "detailedroute__route__drc_errors__iter:0": 377,
    "detailedroute__route__drc_errors": 0,
    "detailedroute__antenna__violating__nets": 0,
    "detailedroute__antenna__violating__pins": 0,
}

DRC = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories>
  <category><name>M2.b</name><description>Min. Metal2 space = 0.21</description></category>
  <category><name>M1.j/k</name><description>Global Metal1 density [%] = 35.0 .. 60.0</description></category>
  <category><name>AFil.g2/g3</name><description>Activ coverage ratio for any 800 x 800 um2 chip area</description></category>
 </categories>
 <items>
  <item><category>'M1.j/k'</category></item>
  <item><category>'AFil.g2/g3'</category></item>
  <item><category>'M2.b'</category></item>
  <item><category>'M2.b'</category></item>
 </items>
</report-database>
"""

SDC = """create_clock -name clk -period 125.0000 [get_ports {clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""


# ---------------------------------------------------------------------------
# Slacks
# ---------------------------------------------------------------------------

def test_corner_report_reads_each_slack_with_its_sign():
    slacks = flow.corner_slacks(SLACKS.replace("0.1226", "-0.1226"))
    assert slacks == {("slow", "setup"): 96.1258, ("slow", "hold"): 0.3663,
                      ("fast", "setup"): 98.4095, ("fast", "hold"): -0.1226}


def test_worst_slack_is_the_least_whichever_corner_holds_it():
    slacks = flow.corner_slacks(SLACKS)
    assert flow.worst_slack(slacks, "setup") == 96.1258
    assert flow.worst_slack(slacks, "hold") == 0.1226
    swapped = flow.corner_slacks(SLACKS.replace("slow", "other").replace("fast", "slow").replace("other", "fast"))
    assert flow.worst_slack(swapped, "setup") == 96.1258
    assert flow.worst_slack(swapped, "hold") == 0.1226


def test_a_missing_corner_fails():
    slacks = flow.corner_slacks("slow   setup  1.0\nslow   hold   0.2\nfast   setup  2.0\n")
    assert flow.worst_slack(slacks, "setup") == 1.0
    with pytest.raises(flow.FlowError, match="no hold slack at fast"):
        flow.worst_slack(slacks, "hold")


@pytest.mark.parametrize("text, message", [
    ("slow   setup  n/a\n", "no slack"),
    ("slow   setup\n", "line 1"),
    ("slow   max    1.0\n", "line 1"),
    ("fast   hold   1e+30\n", "no constrained path"),
    ("slow   setup  1.0\nslow   setup  2.0\n", "given twice"),
])
def test_garbled_corner_reports_fail(text, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.corner_slacks(text)


# ---------------------------------------------------------------------------
# Violations
# ---------------------------------------------------------------------------

def test_route_metrics_give_the_final_counts():
    assert flow.route_violations(json.dumps(METRICS)) == (0, 0)
    counts = dict(METRICS, **{"detailedroute__route__drc_errors": 3,
                              "detailedroute__antenna__violating__nets": 2,
                              "detailedroute__antenna__violating__pins": 5})
    assert flow.route_violations(json.dumps(counts)) == (3, 2)


@pytest.mark.parametrize("text", [
    "",
    "{ not json",
    json.dumps({"detailedroute__route__drc_errors": 0}),
    json.dumps(dict(METRICS, detailedroute__route__drc_errors="0")),
    json.dumps(dict(METRICS, detailedroute__antenna__violating__pins=1)),
    json.dumps([0, 0, 0]),
])
def test_incomplete_route_metrics_fail(text):
    with pytest.raises(flow.FlowError):
        flow.route_violations(text)


def test_drc_items_are_counted_with_density_rules_apart():
    assert flow.drc_violations(DRC) == (2, 2)
    clean = DRC[:DRC.index(" <items>")] + "</report-database>\n"
    assert flow.drc_violations(clean) == (0, 0)


@pytest.mark.parametrize("text", ["", "14\n", DRC[:200], "<report-database></report-database>"])
def test_garbled_drc_reports_fail(text):
    with pytest.raises(flow.FlowError):
        flow.drc_violations(text)


def test_derates_must_reach_the_final_sdc():
    flow.check_derates(SDC)
    with pytest.raises(flow.FlowError, match="-late"):
        flow.check_derates(SDC.replace("-late 1.0500", "-late 1.1000"))
    with pytest.raises(flow.FlowError, match="-early"):
        flow.check_derates(SDC.replace("set_timing_derate -early 0.9500\n", ""))


# ---------------------------------------------------------------------------
# Whole reading
# ---------------------------------------------------------------------------

def write_run(work):
    reports = work / "reports" / flow.PLATFORM / flow.DESIGN / flow.VARIANT
    results = work / "results" / flow.PLATFORM / flow.DESIGN / flow.VARIANT
    logs = work / "logs" / flow.PLATFORM / flow.DESIGN / flow.VARIANT
    for folder in (reports, results, logs):
        folder.mkdir(parents=True)
    (reports / "6_corner_slack.rpt").write_text(SLACKS)
    (reports / "6_drc.lyrdb").write_text(DRC)
    (logs / "5_2_route.json").write_text(json.dumps(dict(METRICS, detailedroute__route__drc_errors=1)))
    (results / "6_1_fill.sdc").write_text(SDC)
    return reports, results, logs


def test_figures_of_a_known_run(tmp_path, capsys):
    write_run(tmp_path)
    assert flow.figures(tmp_path) == {"setup_slack_ns": 96.1258, "hold_slack_ns": 0.1226, "violations": 3}
    assert "density rules left to the chip fill 2" in capsys.readouterr().out


@pytest.mark.parametrize("name", ["6_corner_slack.rpt", "6_drc.lyrdb", "5_2_route.json", "6_1_fill.sdc"])
def test_a_missing_report_fails(tmp_path, name):
    for folder in write_run(tmp_path):
        if (folder / name).exists():
            (folder / name).unlink()
    with pytest.raises(flow.FlowError, match="no report"):
        flow.figures(tmp_path)


def test_reading_a_missing_run_exits_non_zero(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(flow, "WORK", tmp_path / "none")
    assert flow.main(["flow.py", "--reports-only"]) == 1
    assert "no report" in capsys.readouterr().err


def test_a_flow_without_its_makefile_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(flow.FlowError, match="no ORFS Makefile"):
        flow.run_flow(tmp_path / "work")
