"""Prints the wall time of each bench run that signoff left under a build folder, from the times its
files were written (the deck when the run started, the log when it ended), grouped by bench.

    python3 scripts/bench_times.py build/signoff
"""
import os
import sys


def runs(top):
    for dirpath, _, files in os.walk(top):
        if "run.sp" in files and "run.log" in files:
            start = os.path.getmtime(os.path.join(dirpath, "run.sp"))
            end = os.path.getmtime(os.path.join(dirpath, "run.log"))
            parts = os.path.relpath(dirpath, top).split(os.sep)
            if "spec" in parts:
                i = parts.index("spec")
                bench = parts[i + 1] if len(parts) > i + 1 else "?"
                yield parts[0], bench, "/".join(parts[i + 2:]), max(0.0, end - start)


def main():
    top = sys.argv[1] if len(sys.argv) > 1 else "build/signoff"
    rows = {}
    for config, bench, where, secs in runs(top):
        rows.setdefault((config, bench), []).append((where, secs))
    if not rows:
        print("bench_times: no bench runs found under %s" % top, file=sys.stderr)
        sys.exit(1)
    print("== bench wall times (from the files each run wrote)")
    print("%-28s %-12s %5s %9s %9s" % ("configuration", "bench", "runs", "total s", "max s"))
    for (config, bench), items in sorted(rows.items()):
        print("%-28s %-12s %5d %9.0f %9.0f" % (config, bench, len(items), sum(s for _, s in items),
                                               max(s for _, s in items)))


if __name__ == "__main__":
    main()
