import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import shira_meas as sm  # noqa: E402

NSAMPLES = 32   # coherent record length
FUND_BIN = 15   # 9.375 MHz at 20 MS/s: 15 periods in 32 samples


def main():
    run_dir, vdd = sm.run_env()
    x = sm.held_samples(sm.parse_samples(sm.read_log(os.path.join(run_dir, "run.log"))), vdd)
    if len(x) != NSAMPLES:
        raise sm.MeasError("expected %d held samples, found %d" % (NSAMPLES, len(x)))
    print("sfdr_db = %.4g" % sm.sfdr_db(x, FUND_BIN))


if __name__ == "__main__":
    sm.main_guard(main)
