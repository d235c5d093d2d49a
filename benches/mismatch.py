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


def main():
    run_dir, vdd = sm.run_env()
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(key):
            raise sm.MeasError("%s is not set" % key)
    lines = simulate("mismatch", run_dir)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(os.path.join(run_dir, "cpu_seconds.txt"), "w") as f:
        f.write("%.2f\n" % (used.ru_utime + used.ru_stime))
    for name, value in figures_of.figures(lines, vdd):
        print("%s = %s" % (name, value))


if __name__ == "__main__":
    sm.main_guard(main)
