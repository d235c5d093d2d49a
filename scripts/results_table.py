"""Prints the README's table of results, a row per specification row and a column per corner, from the
values.csv that `signoff run` leaves (build/signoff/shira/spec/values.csv by default).

    python3 scripts/results_table.py [VALUES_CSV] [PENDING]

Mismatch rows show the worst of their samples. A row with no value prints "not built" when the pending
list says so; nothing is filled in by hand.
"""
import csv
import os
import re
import sys

CORNERS = ["typical", "slow", "slow_hot", "fast"]
LIMITS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "signoff", "shira.limits.toml")


def spec_rows(path):
    """(name, figure, bound text, unit, stretch) of each [[spec]] in the limits file, in order."""
    rows, cur = [], None
    for line in open(path):
        line = line.strip()
        if line == "[[spec]]":
            cur = {}
            rows.append(cur)
        elif cur is not None and "=" in line and not line.startswith("#"):
            k, v = [x.strip() for x in line.split("=", 1)]
            cur[k] = v.strip('"')
    out = []
    for r in rows:
        bound = ("<= " + r["max"]) if "max" in r else (">= " + r.get("min", "?"))
        out.append((r["name"], r["figure"], bound, r.get("unit", ""), r.get("stretch") == "true"))
    return out


def main():
    values = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/shira/spec/values.csv"
    pending = sys.argv[2] if len(sys.argv) > 2 else "signoff/pending"
    if not os.path.exists(values):
        print("results_table: %s not found (run signoff first)" % values, file=sys.stderr)
        sys.exit(1)
    got = {}
    with open(values) as f:
        for rec in csv.DictReader(f):
            where = rec["where"]
            corner = next((c for c in sorted(CORNERS, key=len, reverse=True) if where.startswith(c)), where)
            try:
                val = float(rec["value"])
            except ValueError:
                continue
            got.setdefault(rec["row"], {}).setdefault(corner, []).append(val)
    pend = open(pending).read() if os.path.exists(pending) else ""
    print("| row | limit | " + " | ".join(CORNERS) + " | unit |")
    print("|---|---|" + "---|" * len(CORNERS) + "---|")
    for name, figure, bound, unit, stretch in spec_rows(LIMITS):
        cells = []
        worst_is_max = bound.startswith("<=")
        for c in CORNERS:
            vals = got.get(name, {}).get(c)
            if not vals:
                cells.append("")
                continue
            v = max(vals) if worst_is_max else min(vals)
            cells.append(("%.4g" % v) + (" (%d samples)" % len(vals) if len(vals) > 1 else ""))
        if not any(cells):
            same = [n for n, f, _, _, _ in spec_rows(LIMITS) if f == figure]
            built = any(re.search(r"^shira:spec:%s\s+not built" % re.escape(n), pend, re.M) for n in same)
            cells = ["not built" if built else "not measured"] + [""] * (len(CORNERS) - 1)
        label = name + (" (stretch)" if stretch else "")
        print("| %s | %s | %s | %s |" % (label, bound, " | ".join(cells), unit))


if __name__ == "__main__":
    main()
