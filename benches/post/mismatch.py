"""Figures of the command bench mismatch: threshold_error_mv from the thresholds that the search deck
found by bisection (THRESH lines of mismatch_search.log), residue_peak_mv and residue_error_mv from the
whole stage's sample lines (mismatch_points.log), both in $SIGNOFF_DIR. benches/mismatch.py runs the
decks and then these; run alone, this reads the logs of a finished run."""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import shira_meas as sm  # noqa: E402

_THR = re.compile(r"^THRESH\s+(hi|lo)\s+(" + sm._NUM + r")\s*$")
NPOINTS = 8   # +-83.3, +-166.7 mV and each threshold +-1 mV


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


def figures(search_lines, points_lines, vdd):
    """[(name, value)] of the bench from the two decks' logs."""
    hi, lo = thresholds(search_lines)
    samples = [s for s in sm.parse_samples(points_lines) if s[0] == "edge"]
    if len(samples) != NPOINTS:
        raise sm.MeasError("expected %d residue points, found %d" % (NPOINTS, len(samples)))
    return [("threshold_error_mv", "%.4g" % sm.worst_threshold_error_mv(hi, lo)),
            ("residue_peak_mv", "%.5g" % sm.residue_peak_mv(samples, "edge")),
            ("residue_error_mv", "%.5g" % sm.residue_figures(samples, vdd, ("edge",))["error_mv"])]


def main():
    run_dir, vdd = sm.run_env()
    search = sm.read_log(os.path.join(run_dir, "mismatch_search.log"))
    points = sm.read_log(os.path.join(run_dir, "mismatch_points.log"))
    for name, value in figures(search, points, vdd):
        print("%s = %s" % (name, value))


if __name__ == "__main__":
    sm.main_guard(main)
