import os
import sys


def parse_stat(text):
    """(command name, parent pid, user + system seconds) from a /proc/PID/stat line."""
    try:
        name = text[text.index("(") + 1:text.rindex(")")]
        fields = text[text.rindex(")") + 2:].split()
        ticks = os.sysconf("SC_CLK_TCK")
        return name, int(fields[1]), (int(fields[11]) + int(fields[12])) / ticks
    except (ValueError, IndexError):
        raise ValueError("not a /proc stat line: %r" % text[:80])


def ngspice_seconds(pid):
    """The processor time of the nearest ngspice among pid and its ancestors (the shell that ngspice
    starts may or may not stand between)."""
    for _ in range(4):
        with open("/proc/%d/stat" % pid) as f:
            name, parent, seconds = parse_stat(f.read())
        if name.startswith("ngspice"):
            return seconds
        pid = parent
    raise ValueError("no ngspice process above this one")


def main():
    try:
        seconds = ngspice_seconds(os.getppid())
    except (OSError, ValueError) as e:
        print("cpu_time: %s" % e, file=sys.stderr)
        sys.exit(1)
    # ngspice's shell output does not reach the log, so the figure goes to a file
    with open("cpu_seconds.txt", "w") as f:
        f.write("%.2f\n" % seconds)


if __name__ == "__main__":
    main()
