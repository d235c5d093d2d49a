import os
import sys


def read_cpu(path):
    """None where the file is absent; a garbled file raises."""
    try:
        with open(path) as f:
            text = f.read().strip()
    except FileNotFoundError:
        return None
    try:
        value = float(text)
    except ValueError:
        raise ValueError("%s does not hold a number: %r" % (path, text[:40]))
    if not value >= 0:
        raise ValueError("%s holds %r" % (path, text[:40]))
    return value


def runs(top):
    """(configuration, bench, where, wall seconds, processor seconds or None) of each run folder."""
    for dirpath, _, files in os.walk(top):
        if "run.sp" in files and "run.log" in files:
            start, end = "run.sp", "run.log"
        elif "header.spice" in files and "command.log" in files:
            start, end = "header.spice", "command.log"
        else:
            continue
        # wall time from the deck (or command header) to the log's last write
        wall = os.path.getmtime(os.path.join(dirpath, end)) - os.path.getmtime(os.path.join(dirpath, start))
        parts = os.path.relpath(dirpath, top).split(os.sep)
        if "spec" in parts:
            i = parts.index("spec")
            bench = parts[i + 1] if len(parts) > i + 1 else "?"
            yield (parts[0], bench, "/".join(parts[i + 2:]), max(0.0, wall),
                   read_cpu(os.path.join(dirpath, "cpu_seconds.txt")))


def table(found):
    rows = {}
    for config, bench, where, wall, cpu in found:
        rows.setdefault((config, bench), []).append((wall, cpu))
    lines = ["%-28s %-14s %5s %9s %9s %11s %12s" % ("configuration", "bench", "runs", "wall s", "max s",
                                                   "core-s", "runs w/o cpu")]
    total = 0.0
    for (config, bench), items in sorted(rows.items()):
        cpus = [c for _, c in items if c is not None]
        total += sum(cpus)
        lines.append("%-28s %-14s %5d %9.0f %9.0f %11s %12d" % (
            config, bench, len(items), sum(w for w, _ in items), max(w for w, _ in items),
            "%.0f" % sum(cpus) if cpus else "-", len(items) - len(cpus)))
    lines.append("core-seconds of the runs that recorded them: %.0f" % total)
    return lines


# CI's budget in the unit that travels between hosts: mean runs of the residue bench of the same CI
BUDGET_RUNS = 30


def residue_unit(found):
    """(mean core-seconds, count) of the residue bench's runs; every one must have recorded its time."""
    cpus = [cpu for _, bench, _, _, cpu in found if bench == "residue"]
    if not cpus:
        raise ValueError("no run of the residue bench was found")
    if None in cpus:
        raise ValueError("%d of %d residue runs recorded no processor time" % (cpus.count(None), len(cpus)))
    return sum(cpus) / len(cpus), len(cpus)


def budget_line(total, found):
    mean, count = residue_unit(found)
    if not mean > 0:
        raise ValueError("the residue runs recorded %r core-seconds" % mean)
    return ("CI core-seconds %.0f = %.1f mean residue runs (mean of %d residue runs: %.0f core-seconds); "
            "budget %d runs" % (total, total / mean, count, mean, BUDGET_RUNS))


def main():
    args = sys.argv[1:]
    total = None
    if len(args) >= 2 and args[-2] == "--total":
        try:
            total = float(args[-1])
        except ValueError:
            print("bench_times: --total wants core-seconds, not %r" % args[-1], file=sys.stderr)
            sys.exit(1)
        args = args[:-2]
    top = args[0] if args else "build/signoff"
    try:
        found = list(runs(top))
        if not found:
            raise ValueError("no bench runs found under %s" % top)
        lines = table(found)
        if total is not None:
            lines.append(budget_line(total, found))
    except ValueError as e:
        print("bench_times: %s" % e, file=sys.stderr)
        sys.exit(1)
    print("== bench times (wall from the files each run wrote, core-seconds from its cpu_seconds.txt)")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
