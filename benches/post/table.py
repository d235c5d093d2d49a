import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import shira_meas as sm  # noqa: E402
import residue  # noqa: E402


def main():
    if len(sys.argv) != 3:
        raise sm.MeasError("usage: table.py RUN_DIR VDD")
    run_dir, vdd = sys.argv[1], float(sys.argv[2])
    samples = residue.label(sm.parse_samples(sm.read_log(os.path.join(run_dir, "run.log"))),
                            residue.sq.RESIDUE)
    print("%9s %3s %10s %10s %9s %s" % ("Vin (V)", "D", "Vres (V)", "err (mV)", "CM (mV)", ""))
    for kind, _, (vin, dhi, dlo, vres, vocm) in samples:
        if kind not in ("point", "after"):
            continue
        d, err, missed = sm.point_result(vin, dhi, dlo, vres, vdd)
        note = ("MISSED " if missed else "") + ("(after over-range)" if kind == "after" else "")
        print("%+9.4f %3s %+10.5f %10.3f %+9.2f %s" % (vin, "?" if d is None else "%+d" % d, vres,
                                                       1e3 * err, 1e3 * vocm, note))


if __name__ == "__main__":
    sm.main_guard(main)
