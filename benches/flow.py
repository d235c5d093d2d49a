import json
import math
import os
import re
import resource
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("slow", "fast")
DESIGN = "shira_align"
PLATFORM = "ihp-sg13g2"
VARIANT = "base"

# the flow's worst slack (metrics JSON, over both corners) and ours may differ by rounding only
AGREEMENT_NS = 0.002


class FlowError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError as e:
        raise FlowError("can't read %s: %s" % (path, e.strerror))


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except ValueError as e:
        raise FlowError("%s is not JSON: %s" % (path, e))
    if not isinstance(metrics, dict):
        raise FlowError("%s holds no metrics" % path)
    return metrics


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise FlowError("%s is not a number: %r" % (what, text))
    if not math.isfinite(value):
        raise FlowError("%s is not finite: %r" % (what, text))
    return value


def metric(metrics, key):
    if key not in metrics:
        raise FlowError("metric %s is missing" % key)
    return number(metrics[key], "metric " + key)


def count(value, what):
    if value != int(value) or value < 0:
        raise FlowError("%s is not a count: %r" % (what, value))
    return int(value)


def corner_figures(text):
    """Clock period, slack at each corner and unrouted nets from flow/figures.tcl's report."""
    seen = {}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        key = tuple(words[:-1])
        if key in seen:
            raise FlowError("report line repeated: %r" % line)
        seen[key] = words[-1]

    def get(*key):
        if key not in seen:
            raise FlowError("report has no line '%s'" % " ".join(key))
        return number(seen[key], " ".join(key))

    if count(get("clocks"), "clocks") != 1:
        raise FlowError("the design has %s clocks, one expected" % seen[("clocks",)])
    figures = {"clock_period_ns": get("clock_period_ns"),
               "unrouted_nets": count(get("unrouted_nets"), "unrouted_nets")}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        by_corner = {corner: get(name, corner) for corner in CORNERS}
        for corner, slack in by_corner.items():
            # an unconstrained corner reports an infinite slack (1e21 ns and more)
            if abs(slack) > 1e6:
                raise FlowError("%s at %s is %g: no constrained path" % (name, corner, slack))
        figures[name] = min(by_corner.values())
    if not figures["clock_period_ns"] > 0:
        raise FlowError("clock period %g is not positive" % figures["clock_period_ns"])
    return figures


def drc_violations(text):
    """Violations in the detailed router's DRC report (one 'violation type' line each)."""
    return len(re.findall(r"^\s*violation type:", text, re.MULTILINE))


def figures(report_text, route_metrics, final_metrics, drc_text):
    """The bench's figures, in print order, from the flow's outputs."""
    corner = corner_figures(report_text)
    drc = count(metric(route_metrics, "detailedroute__route__drc_errors"), "DRC errors")
    if drc != drc_violations(drc_text):
        raise FlowError("the router counted %d DRC errors but its report lists %d" % (drc, drc_violations(drc_text)))
    for name, key in (("setup_slack_ns", "finish__timing__setup__ws"), ("hold_slack_ns", "finish__timing__hold__ws")):
        flow_value = metric(final_metrics, key)
        if abs(flow_value - corner[name]) > AGREEMENT_NS:
            raise FlowError("%s: the flow's worst over corners is %g, the corners' worst %g" % (name, flow_value, corner[name]))
    area = metric(final_metrics, "finish__design__instance__area")
    if not area > 0:
        raise FlowError("design area %g is not positive" % area)
    return [("area_um2", "%.1f" % area),
            ("clock_period_ns", "%g" % corner["clock_period_ns"]),
            ("setup_slack_ns", "%.4f" % corner["setup_slack_ns"]),
            ("hold_slack_ns", "%.4f" % corner["hold_slack_ns"]),
            ("route_violations", "%d" % (drc + corner["unrouted_nets"]))]


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts' flow folder")
    # an enclosing make's jobserver and flags must not reach the flow's own make
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    # run from the work folder, so that the flow's stray files stay there
    command = ["make", "-f", os.path.join(flow_home, "Makefile"), "DESIGN_CONFIG=" + os.path.join(ROOT, "flow", "config.mk"),
               "WORK_HOME=" + work, "FLOW_VARIANT=" + VARIANT, "NUM_CORES=2", "finish"]
    log = os.path.join(work, "flow.log")
    with open(log, "w") as out:
        done = subprocess.run(command, cwd=work, env=env, stdout=out, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = read_text(log).splitlines()[-5:]
        raise FlowError("the flow failed (exit %d), see %s: %s" % (done.returncode, log, " | ".join(tail)))


def main():
    run_dir = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="shira_flow_")
    work = os.path.join(run_dir, "orfs")
    os.makedirs(work, exist_ok=True)
    run_flow(work)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(os.path.join(run_dir, "cpu_seconds.txt"), "w") as f:
        f.write("%.2f\n" % (used.ru_utime + used.ru_stime))

    def output(kind, name):
        return os.path.join(work, kind, PLATFORM, DESIGN, VARIANT, name)

    values = figures(read_text(output("reports", "6_figures.rpt")),
                     read_metrics(output("logs", "5_2_route.json")),
                     read_metrics(output("logs", "6_report.json")),
                     read_text(output("reports", "5_route_drc.rpt")))
    print("flow: run in %s" % work)
    for name, value in values:
        print("%s = %s" % (name, value))


if __name__ == "__main__":
    try:
        main()
    except FlowError as e:
        print("flow: %s" % e, file=sys.stderr)
        sys.exit(1)
