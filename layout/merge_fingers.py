import os
import re
import sys

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:lv|hv)_(?:nmos|pmos))\s+(.*)$")
JUNCTION = ("ad", "pd", "as", "ps")


class MergeError(Exception):
    """The netlist can't be merged."""


def value(text):
    """A SPICE number with an engineering suffix."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise MergeError("not a number: %r" % text)
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def params(text):
    out = {}
    for word in text.split():
        if "=" not in word:
            raise MergeError("not a parameter: %r" % word)
        key, val = word.split("=", 1)
        out[key.lower()] = val
    return out


# Magic writes one instance a finger (390 transistors in the drawn OTA core against the schematic's 57),
# which makes the whole-stage transients 1.5 times slower.
def merge(lines):
    """Fingers that share model, gate, bulk, both ends, w, l and ng become one instance with m = their
    count and the mean junction areas and perimeters, so the total junction is kept. A finger drawn the
    other way round (its drain on the group's source net) gives its ad and pd to the source end."""
    groups, order, out = {}, [], []
    for line in lines:
        match = MOS.match(line.strip())
        if not match:
            out.append(line.rstrip("\n"))
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        p = params(rest)
        if "w" not in p or "l" not in p:
            raise MergeError("%s has no w or l" % name)
        value(p["w"]), value(p["l"])
        count = int(value(p.get("m", "1")))
        ends = tuple(sorted((drain, source)))
        key = (model, gate, bulk, ends, p["w"], p["l"], p.get("ng", "1"), p.get("pre_layout", "0"))
        if key not in groups:
            groups[key] = {"name": name, "nodes": (drain, gate, source, bulk), "m": 0,
                           "sums": dict.fromkeys(JUNCTION, 0.0)}
            order.append(key)
            out.append(key)
        group = groups[key]
        group["m"] += count
        # the junction of each end goes with its own net
        flipped = drain != group["nodes"][0]
        for j in JUNCTION:
            end = {"ad": "as", "pd": "ps", "as": "ad", "ps": "pd"}[j] if flipped else j
            group["sums"][end] += value(p.get(j, "0")) * count
    lines_out = []
    for item in out:
        if isinstance(item, str):
            lines_out.append(item)
            continue
        model, gate, bulk, ends, w, l, ng, pre = item
        group = groups[item]
        drain, _, source, _ = group["nodes"]
        junction = " ".join("%s=%.6g" % (j, group["sums"][j] / group["m"]) for j in JUNCTION)
        lines_out.append("%s %s %s %s %s %s %s w=%s l=%s ng=%s m=%d pre_layout=%s" % (
            group["name"], drain, gate, source, bulk, model, junction, w, l, ng, group["m"], pre))
    return lines_out


def main():
    if len(sys.argv) < 2:
        print("merge_fingers: give the extracted netlists", file=sys.stderr)
        sys.exit(2)
    for path in sys.argv[1:]:
        if path.endswith(".merged.spice"):
            continue
        try:
            with open(path) as f:
                lines = f.readlines()
            if not any(MOS.match(line.strip()) for line in lines):
                raise MergeError("no transistor in %s" % path)
            merged = merge(lines)
        except (OSError, MergeError) as error:
            print("merge_fingers: %s" % error, file=sys.stderr)
            sys.exit(1)
        target = os.path.splitext(path)[0] + ".merged.spice"
        with open(target, "w") as f:
            f.write("\n".join(merged) + "\n")
        count = sum(1 for line in merged if MOS.match(line.strip()))
        print("merge_fingers: %s, %d transistors" % (target, count))


if __name__ == "__main__":
    main()
