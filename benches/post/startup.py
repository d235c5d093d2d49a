"""Post script of bench startup: cycles from the supply ramp until every later conversion has the
ideal decision and a residue within 1 mV, from the deck's sample lines in $SIGNOFF_DIR/run.log. The
deck stops after HOLD right conversions in a row, so a shorter final run counts as never settled."""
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
