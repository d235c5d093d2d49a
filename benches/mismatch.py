"""Command bench mismatch, one seeded sample at one corner: benches/mismatch_search.sp finds the
thresholds on the stage, benches/mismatch_points.sp converts the points around them on the stage (both
without its next stage); then the figures of benches/post/mismatch.py are printed and
the decks' processor time is written to cpu_seconds.txt. A failed simulation exits non-zero."""
import os
import re
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
import mismatch as figures_of  # noqa: E402
import shira_meas as sm  # noqa: E402

# the log lines that void a run (as signoff judges a plain deck), and the operating point fallback
FATAL = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"interrupted due to error|Timestep too small|no such command|"
                   r"is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
                   r"^Too (few|many) parameters for subcircuit|Transient op started|"
                   r"\.?meas(ure)?\s+\w+\s+\S+.*failed!")


def simulate(name, run_dir):
    """Run benches/NAME.sp in run_dir; its log's lines, or MeasError if the run failed."""
    env = dict(os.environ, ROOT=ROOT)
    log = os.path.join(run_dir, name + ".log")
    with open(log, "w") as out:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", os.path.join(ROOT, "benches", name + ".sp")],
                              cwd=run_dir, env=env, stdout=out, stderr=subprocess.STDOUT)
    lines = sm.read_log(log)
    bad = [line.strip() for line in lines if FATAL.search(line)]
    if done.returncode != 0 or bad:
        raise sm.MeasError("%s failed (exit %d): %s; see %s" % (name, done.returncode,
                                                                 "; ".join(bad[:2]) or "no message", log))
    return lines


def instances(text):
    """The subcircuit instances (name, nodes and cell) of a netlist's top level, in order."""
    out, depth = [], 0
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        first = words[0].lower()
        if first == ".subckt":
            depth += 1
        elif first == ".ends":
            depth -= 1
        elif first.startswith("x") and depth == 0:
            out.append(tuple(w.lower() for w in words if "=" not in w))
    return out


def check_draw_order(search_text, points_text):
    """The kit draws mismatch in netlist order from one seeded stream, so the stage must be the first
    instance of both decks."""
    for name, text in (("benches/mismatch_search.sp", search_text), ("benches/mismatch_points.sp", points_text)):
        first = instances(text)[:1]
        if not first or first[0][-1] != "shira_stage":
            raise sm.MeasError("%s does not begin with the stage (shira_stage), so the stage would take "
                               "other mismatch draws there" % name)


def read(path):
    with open(path) as f:
        return f.read()


def main():
    run_dir, vdd = sm.run_env()
    check_draw_order(read(os.path.join(ROOT, "benches", "mismatch_search.sp")),
                     read(os.path.join(ROOT, "benches", "mismatch_points.sp")))
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(key):
            raise sm.MeasError("%s is not set" % key)
    search = simulate("mismatch_search", run_dir)
    hi, lo = figures_of.thresholds(search)
    with open(os.path.join(run_dir, "thresholds.sp"), "w") as f:
        f.write("* thresholds found by benches/mismatch_search.sp\n.param thr_hi = %.9g thr_lo = %.9g\n" % (hi, lo))
    points = simulate("mismatch_points", run_dir)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(os.path.join(run_dir, "cpu_seconds.txt"), "w") as f:
        f.write("%.2f\n" % (used.ru_utime + used.ru_stime))
    for name, value in figures_of.figures(search, points, vdd):
        print("%s = %s" % (name, value))


if __name__ == "__main__":
    sm.main_guard(main)
