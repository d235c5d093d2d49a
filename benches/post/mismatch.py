import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import shira_meas as sm  # noqa: E402

_THR = re.compile(r"^THRESH\s+(hi|lo)\s+(" + sm._NUM + r")\s*$")
NPOINTS = 8   # +-83.3, +-166.7 mV and each threshold +-1 mV
INPUT_TOL = 0.2e-3   # the input as read from the waveform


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


def check_bounds(samples, hi, lo, vdd):
    """Each bisection bound must have decided as the search took it: dhi 0 just below the high
    threshold and 1 just above it, dlo likewise about the low one. A bound that no step tested is
    converted last, so a threshold beyond its window shows here as a contradiction."""
    for threshold, index, name in ((hi, 1, "dhi"), (lo, 2, "dlo")):
        for offset, want in ((-1e-3, 0), (1e-3, 1)):
            vals = [v for _, _, v in samples if abs(v[0] - (threshold + offset)) < INPUT_TOL]
            if not vals:
                raise sm.MeasError("no residue point at %.4f V" % (threshold + offset))
            got = sm.logic(vals[0][index], vdd)
            if got != want:
                raise sm.MeasError("%s at the bound %.4f V decided %s, not %d: the threshold is not "
                                   "inside its bounds" % (name, threshold + offset, got, want))


def figures(lines, vdd):
    """[(name, value)] of the bench from its deck's log."""
    hi, lo = thresholds(lines)
    samples = [s for s in sm.parse_samples(lines) if s[0] == "edge"]
    if len(samples) != NPOINTS:
        raise sm.MeasError("expected %d residue points, found %d" % (NPOINTS, len(samples)))
    inputs = [vals[0] for _, _, vals in samples]
    for want in (1 / 12, -1 / 12, 2 / 12, -2 / 12):
        if not any(abs(v - want) < INPUT_TOL for v in inputs):
            raise sm.MeasError("no residue point at %.4f V" % want)
    check_bounds(samples, hi, lo, vdd)
    return [("threshold_error_mv", "%.4g" % sm.worst_threshold_error_mv(hi, lo)),
            ("residue_peak_mv", "%.5g" % sm.residue_peak_mv(samples, "edge")),
            ("residue_error_mv", "%.5g" % sm.residue_figures(samples, vdd, ("edge",))["error_mv"])]


def main():
    run_dir, vdd = sm.run_env()
    lines = sm.read_log(os.path.join(run_dir, "mismatch.log"))
    for name, value in figures(lines, vdd):
        print("%s = %s" % (name, value))


if __name__ == "__main__":
    sm.main_guard(main)
