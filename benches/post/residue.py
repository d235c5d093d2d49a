import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import shira_meas as sm  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "stim"))
import sequences as sq  # noqa: E402


def label(samples, seq):
    """Each conversion k (`SAMPLE cyc k vin dhi dlo vres vocm`) with its kind from the sequence; a
    missing conversion or value, or an input that is not the sequence's, raises."""
    by_cycle = {c: v for kind, c, v in samples if kind == "cyc"}
    out = []
    for k, (kind, vin) in enumerate(seq):
        if k not in by_cycle:
            raise sm.MeasError("conversion %d was not printed" % k)
        vals = by_cycle[k]
        if len(vals) != 5 or abs(vals[0] - vin) > 1e-5:
            raise sm.MeasError("conversion %d: input %r is not the sequence's %g" % (k, vals[:1], vin))
        out.append((kind, k, vals))
    return out


def main():
    run_dir, vdd = sm.run_env()
    samples = label(sm.parse_samples(sm.read_log(os.path.join(run_dir, "run.log"))), sq.RESIDUE)
    main_pts = sm.residue_figures(samples, vdd, ("point",))
    if main_pts["npoints"] != 13:
        raise sm.MeasError("expected 13 sweep points, found %d" % main_pts["npoints"])
    over = sm.residue_figures(samples, vdd, ("after",))
    print("error_mv = %.6g" % main_pts["error_mv"])
    print("missed_points = %d" % main_pts["missed_points"])
    print("overload_error_mv = %.6g" % over["error_mv"])
    print("overload_missed = %d" % over["missed_points"])
    print("out_cm_mv = %.4g" % sm.out_cm_mv(samples, ("point", "after")))


if __name__ == "__main__":
    sm.main_guard(main)
