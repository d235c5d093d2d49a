import importlib.util
import json
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

spec = importlib.util.spec_from_file_location("flow_bench", os.path.join(ROOT, "benches", "flow.py"))
fb = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fb)


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def inputs(**changes):
    """The four typed-in inputs of tests/cases, with some replaced."""
    given = {"report_text": case("flow_figures.rpt"),
             "route_metrics": json.loads(case("flow_route.json")),
             "final_metrics": json.loads(case("flow_report.json")),
             "drc_text": case("flow_route_drc.rpt")}
    given.update(changes)
    return given


def report(setup=(23.5, 24.0), hold=(0.7, 0.2), unrouted=0, period="50.000000"):
    """A report of flow/figures.tcl with setup and hold slack given as (slow, fast)."""
    return ("clocks 1\nclock_period_ns %s\n"
            "setup_slack_ns slow %r\nhold_slack_ns slow %r\n"
            "setup_slack_ns fast %r\nhold_slack_ns fast %r\n"
            "unrouted_nets %d\n" % (period, setup[0], hold[0], setup[1], hold[1], unrouted))


def test_known_answer():
    assert fb.figures(**inputs()) == [("area_um2", "2313.4"), ("clock_period_ns", "50"),
                                      ("setup_slack_ns", "23.6567"), ("hold_slack_ns", "0.1945"),
                                      ("route_violations", "2")]


def test_unrouted_nets_add_to_drc_errors():
    text = case("flow_figures.rpt").replace("unrouted_nets 0", "unrouted_nets 3")
    assert dict(fb.figures(**inputs(report_text=text)))["route_violations"] == "5"


def test_clean_route_counts_zero():
    metrics = dict(json.loads(case("flow_route.json")), detailedroute__route__drc_errors=0)
    assert dict(fb.figures(**inputs(route_metrics=metrics, drc_text="")))["route_violations"] == "0"


@pytest.mark.parametrize("setup,hold", [((5.0, 3.0), (0.9, 0.4)), ((3.0, 5.0), (0.4, 0.9))])
def test_worst_of_the_two_corners_in_both_orders(setup, hold):
    figures = fb.corner_figures(report(setup=setup, hold=hold))
    assert figures["setup_slack_ns"] == 3.0
    assert figures["hold_slack_ns"] == 0.4
    assert figures["clock_period_ns"] == 50.0


def test_negative_slack_is_kept():
    assert fb.corner_figures(report(setup=(-1.25, 2.0)))["setup_slack_ns"] == -1.25


def test_drc_report_count():
    assert fb.drc_violations(case("flow_route_drc.rpt")) == 2
    assert fb.drc_violations("") == 0


@pytest.mark.parametrize("text", [
    "",                                                                   # empty report
    report().replace("hold_slack_ns fast 0.2\n", ""),                     # a corner missing
    report().replace("setup_slack_ns slow", "setup_slack_ns typical"),    # a corner the flow does not time
    report().replace("unrouted_nets 0\n", ""),                            # no unrouted count
    report().replace("clocks 1", "clocks 2"),                             # more than one clock
    report().replace("hold_slack_ns slow 0.7", "hold_slack_ns slow nan"),  # garbled number
    report().replace("setup_slack_ns fast 24.0", "setup_slack_ns fast ---"),
    report(setup=(1e30, 2.0)),                                            # unconstrained corner
    report(period="0"),
    report(unrouted=0).replace("unrouted_nets 0", "unrouted_nets 1.5"),
    report() + "setup_slack_ns slow 9.0\n",                               # repeated line
])
def test_garbled_report_fails(text):
    with pytest.raises(fb.FlowError):
        fb.corner_figures(text)


@pytest.mark.parametrize("changes", [
    {"route_metrics": {}},                                                           # no DRC metric
    {"route_metrics": {"detailedroute__route__drc_errors": "many"}},
    {"drc_text": ""},                                                                # count disagrees with the report
    {"final_metrics": dict(json.loads(case("flow_report.json")), finish__timing__setup__ws=11.8)},
    {"final_metrics": dict(json.loads(case("flow_report.json")), finish__timing__hold__ws=0.39)},
    {"final_metrics": {k: v for k, v in json.loads(case("flow_report.json")).items()
                       if k != "finish__design__instance__area"}},
    {"final_metrics": dict(json.loads(case("flow_report.json")), finish__design__instance__area=0)},
])
def test_garbled_metrics_fail(changes):
    with pytest.raises(fb.FlowError):
        fb.figures(**inputs(**changes))


def test_missing_or_garbled_files_fail(tmp_path):
    with pytest.raises(fb.FlowError):
        fb.read_text(str(tmp_path / "6_figures.rpt"))
    garbled = tmp_path / "6_report.json"
    garbled.write_text('{"finish__design__instance__area": 23')
    with pytest.raises(fb.FlowError):
        fb.read_metrics(str(garbled))
    garbled.write_text("[1, 2]")
    with pytest.raises(fb.FlowError):
        fb.read_metrics(str(garbled))


def test_bench_without_the_flow_exits_non_zero(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), FLOW_HOME=str(tmp_path / "none"))
    done = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "flow.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "=" not in done.stdout
