import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import shira_meas as sm  # noqa: E402

HOLD = 4   # right conversions in a row that decide the figure (the deck's hold)


def main():
    run_dir, vdd = sm.run_env()
    samples = sm.parse_samples(sm.read_log(os.path.join(run_dir, "run.log")))
    print("cycles = %d" % sm.startup_cycles(samples, vdd, hold=HOLD))


if __name__ == "__main__":
    sm.main_guard(main)
