"""Post script of bench mismatch: threshold_error_mv from the thresholds the deck found by
bisection (THRESH lines), residue_peak_mv and residue_error_mv from its sample lines, in
$SIGNOFF_DIR/run.log."""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import shira_meas as sm  # noqa: E402

_THR = re.compile(r"^THRESH\s+(hi|lo)\s+(" + sm._NUM + r")\s*$")


def thresholds(lines):
    found = {}
    for line in lines:
        s = line.strip().strip('"')
        if s.startswith("THRESH"):
            m = _THR.match(s)
            if not m:
                raise sm.MeasError("garbled threshold line: %r" % line.rstrip())
            found[m.group(1)] = float(m.group(2))
    if "hi" not in found or "lo" not in found:
        raise sm.MeasError("a threshold line is missing")
    return found["hi"], found["lo"]


def main():
    run_dir, vdd = sm.run_env()
    lines = sm.read_log(os.path.join(run_dir, "run.log"))
    hi, lo = thresholds(lines)
    samples = sm.parse_samples(lines)
    print("threshold_error_mv = %.4g" % sm.worst_threshold_error_mv(hi, lo))
    print("residue_peak_mv = %.5g" % sm.residue_peak_mv(samples, "edge"))
    print("residue_error_mv = %.5g" % sm.residue_figures(samples, vdd, ("edge",))["error_mv"])


if __name__ == "__main__":
    sm.main_guard(main)
