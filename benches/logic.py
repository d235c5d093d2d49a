import glob
import os
import re
import resource
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["model/shira_stage.sv", "model/shira_backend.sv"] + sorted(
    os.path.relpath(path, ROOT) for path in glob.glob(os.path.join(ROOT, "rtl", "*.sv")))

# comparator offsets of +-50 mV, which the +-Vref/4 redundancy absorbs; gain error, residue offset and
# sampled noise well inside one back-end code (1.95 mV of residue)
NON_IDEAL = {"eps": 1e-4, "tau_ns": 1.2, "sr_v_per_ns": 0.12, "v_os": 0.4e-3, "noise_v": 0.2e-3}
CHECKS = [
    ("check_ideal", {}),
    ("check_offsets_up_down", dict(NON_IDEAL, off_hi=0.05, off_lo=-0.05, seed=11)),
    ("check_offsets_down_up", dict(NON_IDEAL, off_hi=-0.05, off_lo=0.05, v_os=-0.4e-3, seed=12)),
]
CHECK_FIGURES = ["stimuli", "checked", "mismatches", "valid_errors", "failures"]
RESET_FIGURES = ["clocks_checked", "reset_unknowns"]


class BenchError(Exception):
    pass


def figures(text, names):
    """{name: int} from the lines 'name = N' of an Icarus log; each name exactly once."""
    found = {}
    for name in names:
        lines = re.findall(r"(?m)^%s = (.*)$" % re.escape(name), text)
        if len(lines) != 1:
            raise BenchError("%d lines '%s = N' in the log, not one" % (len(lines), name))
        if not re.fullmatch(r"\d+", lines[0].strip()):
            raise BenchError("'%s = %s' is not a count" % (name, lines[0].strip()))
        found[name] = int(lines[0])
    return found


def check_figures(text):
    """The self-checking bench's figures; every stimulus must have been checked."""
    found = figures(text, CHECK_FIGURES)
    if found["checked"] == 0 or found["checked"] != found["stimuli"]:
        raise BenchError("checked %d of %d stimuli" % (found["checked"], found["stimuli"]))
    if found["failures"] != found["mismatches"] + found["valid_errors"]:
        raise BenchError("failures %d is not mismatches + valid_errors" % found["failures"])
    return found


def reset_figures(text):
    found = figures(text, RESET_FIGURES)
    if found["clocks_checked"] == 0:
        raise BenchError("the reset test checked no clock")
    return found


def simulate(name, top, params, work):
    """Compile and run one testbench in work; the text of its log."""
    sources = [os.path.join(ROOT, path) for path in SOURCES + ["benches/logic/%s.sv" % top]]
    command = ["iverilog", "-g2012", "-s", top, "-o", os.path.join(work, name + ".vvp")]
    command += ["-P%s.%s=%r" % (top, key, value) for key, value in sorted(params.items())]
    for step, argv in (("compile", command + sources), ("run", ["vvp", "-n", os.path.join(work, name + ".vvp")])):
        log = os.path.join(work, "%s.%s.log" % (name, step))
        with open(log, "w") as out:
            done = subprocess.run(argv, cwd=work, stdout=out, stderr=subprocess.STDOUT)
        if done.returncode != 0:
            raise BenchError("%s of %s failed (exit %d), see %s" % (step, name, done.returncode, log))
    with open(log) as text:
        return text.read()


def run(work):
    failures, checked = 0, 0
    for name, params in CHECKS:
        found = check_figures(simulate(name, "tb_check", params, work))
        print("%s: %d checked, %d mismatches, %d valid errors" % (
            name, found["checked"], found["mismatches"], found["valid_errors"]))
        failures += found["failures"]
        checked += found["checked"]

    found = reset_figures(simulate("reset", "tb_reset", {}, work))
    print("reset: %d clocks checked" % found["clocks_checked"])

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(os.path.join(work, "cpu_seconds.txt"), "w") as f:
        f.write("%.2f\n" % (used.ru_utime + used.ru_stime))
    print("checked = %d" % checked)
    print("failures = %d" % failures)
    print("reset_unknowns = %d" % found["reset_unknowns"])


def main():
    try:
        if os.environ.get("SIGNOFF_DIR"):
            run(os.environ["SIGNOFF_DIR"])
        else:
            with tempfile.TemporaryDirectory(prefix="logic.") as work:
                run(work)
    except BenchError as error:
        print("logic bench failed: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
