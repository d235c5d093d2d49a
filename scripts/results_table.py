import csv
import os
import re
import sys

CORNERS = ["typical", "slow", "slow_hot", "fast"]
# benches whose figures don't come from a transistor simulation alone
SOURCE_OF_BENCH = {"model": "model", "model_fit": "model and transistors", "logic": "RTL", "flow": "RTL"}
LIMITS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "signoff", "shira.limits.toml")


def spec_rows(path):
    """(name, figure, bound text, unit, stretch) of each [[spec]] in a limits file, in order."""
    rows, cur = [], None
    for line in open(path):
        line = line.strip()
        if line == "[[spec]]":
            cur = {}
            rows.append(cur)
        elif line.startswith("["):
            cur = None   # another table: a fault, a bench or a cell
        elif cur is not None and "=" in line and not line.startswith("#"):
            k, v = [x.strip() for x in line.split("=", 1)]
            cur[k] = v.strip('"')
    out = []
    for r in rows:
        bound = ("<= " + r["max"]) if "max" in r else (">= " + r.get("min", "?"))
        out.append((r["name"], r["figure"], bound, r.get("unit", ""), r.get("stretch") == "true"))
    return out


class TableError(Exception):
    """values.csv can't give the table."""


def read_values(path, netlists=None):
    """{row: {corner: [values]}}; a sample's place (slow sample 3) counts for its corner. The netlist
    words of each row go into netlists, when given."""
    got = {}
    with open(path) as f:
        reader = csv.DictReader(f)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError("%s has no row, where and value columns" % path)
        for rec in reader:
            where = rec["where"]
            corner = next((c for c in sorted(CORNERS, key=len, reverse=True)
                           if re.fullmatch(re.escape(c) + r"( sample \d+)?", where)), None)
            if corner is None:
                raise TableError("unknown place %r of row %s" % (where, rec["row"]))
            try:
                val = float(rec["value"])
            except (TypeError, ValueError):
                raise TableError("value %r of row %s at %s is not a number" % (rec["value"], rec["row"], where))
            got.setdefault(rec["row"], {}).setdefault(corner, []).append(val)
            if netlists is not None:
                netlists.setdefault(rec["row"], set()).add(rec.get("netlist") or "?")
    return got


def table(got, rows, pend, netlists=None):
    netlists = netlists or {}
    out = ["| row | limit | " + " | ".join(CORNERS) + " | unit | source | netlist |",
           "|---|---|" + "---|" * len(CORNERS) + "---|---|---|"]
    for name, figure, bound, unit, stretch in rows:
        cells = []
        worst_is_max = bound.startswith("<=")
        for c in CORNERS:
            vals = got.get(name, {}).get(c)
            if not vals:
                cells.append("")
                continue
            v = max(vals) if worst_is_max else min(vals)
            cells.append(("%.4g" % v) + (" (%d samples)" % len(vals) if len(vals) > 1 else ""))
        # rows of one figure share the pending list's "not built"
        if not any(cells):
            same = [n for n, f, _, _, _ in rows if f == figure]
            built = any(re.search(r"^shira:spec:%s\s+not built" % re.escape(n), pend, re.M)
                        for n in same)
            cells = ["not built" if built else "not measured"] + [""] * (len(CORNERS) - 1)
        label = name + (" (stretch)" if stretch else "")
        netlist = ", ".join(sorted(netlists.get(name, ())))
        source = SOURCE_OF_BENCH.get(figure.split(".")[0], "transistors")
        out.append("| %s | %s | %s | %s | %s | %s |" % (label, bound, " | ".join(cells), unit, source, netlist))
    return out


def main():
    args = sys.argv[1:]
    # --also LIMITS VALUES_CSV: the rows of another configuration
    also = []
    while "--also" in args:
        i = args.index("--also")
        if len(args) < i + 3:
            print("results_table: --also takes a limits file and a values.csv", file=sys.stderr)
            sys.exit(1)
        also.append((args[i + 1], args[i + 2]))
        del args[i:i + 3]
    values = args[0] if len(args) > 0 else "build/signoff/shira/spec/values.csv"
    pending = args[1] if len(args) > 1 else "signoff/pending"
    netlists = {}
    try:
        got = read_values(values, netlists)
        rows = spec_rows(LIMITS)
        for limits, more in also:
            got.update(read_values(more, netlists))
            rows += spec_rows(limits)
        pend = open(pending).read()
    except (OSError, TableError) as e:
        print("results_table: %s" % e, file=sys.stderr)
        sys.exit(1)
    print("\n".join(table(got, rows, pend, netlists)))


if __name__ == "__main__":
    main()
