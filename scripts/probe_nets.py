import glob
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# a hierarchical name such as xdut.xsc.tbfp, also inside v(...) or with {$var} parts from a foreach
PROBE = re.compile(r"(?<![\w@.$])(x[\w{}$]*(?:\.[\w{}$]+)+)", re.IGNORECASE)
LOOP = re.compile(r"^\s*foreach\s+(\w+)\s+(.+)$", re.IGNORECASE)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)


class ProbeError(Exception):
    """A deck, a netlist or a configuration can't be read."""


def logical_lines(path):
    """The lines of a SPICE file with continuations joined and comments dropped."""
    try:
        with open(path) as f:
            raw = f.read().splitlines()
    except OSError as error:
        raise ProbeError("can't read %s: %s" % (path, error))
    out = []
    for line in raw:
        line = re.split(r"\s;|\s\$ ", line)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        else:
            out.append(line)
    return out


def nodes_of(tokens):
    """The node names of one element line."""
    kind = tokens[0][0].lower()
    plain = [t for t in tokens[1:] if "=" not in t]
    if kind == "x":
        return plain[:-1]
    count = {"c": 2, "r": 2, "l": 2, "d": 2, "v": 2, "i": 2, "b": 2, "e": 4, "g": 4, "m": 4}.get(kind, 0)
    return plain[:count]


def read_subckts(path):
    """{name: (nodes, {instance: cell})} of every .subckt in a file."""
    found, current = {}, None
    for line in logical_lines(path):
        tokens = line.split()
        word = tokens[0].lower()
        if word == ".subckt":
            if len(tokens) < 2:
                raise ProbeError("%s: a .subckt line without a name" % path)
            current = tokens[1].lower()
            found[current] = ({t.lower() for t in tokens[2:] if "=" not in t}, {})
        elif word == ".ends":
            current = None
        elif current and not word.startswith("."):
            nodes, instances = found[current]
            names = [t.lower() for t in nodes_of(tokens)]
            nodes.update(names)
            if word.startswith("x"):
                plain = [t for t in tokens if "=" not in t]
                instances[word] = plain[-1].lower()
    return found


def deck_probes(path):
    """([(line number, probe)], {instance: cell}) of a deck and the project files it includes, with
    each foreach variable expanded over its words. An unknown {$var} raises."""
    probes, instances = [], {}

    def walk(file, loops):
        level = 0
        for number, line in enumerate(logical_lines(file), 1):
            tokens = line.split()
            word = tokens[0].lower()
            include = INCLUDE.match(line)
            if include:
                target = include.group(1)
                if target.startswith("$ROOT/"):
                    walk(os.path.join(ROOT, target[len("$ROOT/"):]), loops)
                continue
            if word == ".subckt":
                level += 1
            elif word == ".ends":
                level -= 1
            elif level == 0 and word.startswith("x") and not line.lstrip().startswith("."):
                plain = [t for t in tokens if "=" not in t]
                instances[word] = plain[-1].lower()
            loop = LOOP.match(line)
            if loop:
                loops = loops + [(loop.group(1), loop.group(2).split())]
                continue
            if word in ("if", "while", "repeat", "dowhile"):
                loops = loops + [(None, [])]   # a block whose end is not a loop's
            elif word == "end" and loops:
                loops = loops[:-1]
                continue
            if level:
                continue
            for probe in PROBE.findall(line):
                for name in expand(probe.lower(), loops, file, number):
                    probes.append(("%s:%d" % (os.path.relpath(file, ROOT), number), name))

    def expand(probe, loops, file, number):
        names = [probe]
        for var in re.findall(r"\{\$(\w+)\}", probe):
            words = [w for v, ws in loops if v == var for w in ws]
            if not words:
                raise ProbeError("%s:%d: %s has {$%s} outside a foreach over it" % (file, number, probe, var))
            names = [n.replace("{$%s}" % var, w.lower()) for n in names for w in words]
        if any("{" in n or "$" in n for n in names):
            raise ProbeError("%s:%d: can't expand %s" % (file, number, probe))
        return names

    walk(path, [])
    return probes, instances


def resolve(probe, instances, cells):
    """None when the probe names a net of the simulated netlists, else why not."""
    parts = probe.split(".")
    cell = instances.get(parts[0])
    if cell is None:
        return "no instance %s in the deck" % parts[0]
    rest = parts[1:]
    while True:
        if cell not in cells:
            return "cell %s has no netlist here" % cell
        nodes, inner = cells[cell]
        if len(rest) == 1:
            return None if rest[0] in nodes else "%s has no net %s" % (cell, rest[0])
        if rest[0] in inner:
            cell, rest = inner[rest[0]], rest[1:]
            continue
        flat = "_".join(rest)   # a flat extraction names x1/n as x1_n
        return None if flat in nodes else "%s has no instance %s and no net %s" % (cell, rest[0], flat)


def load(path):
    try:
        with open(path, "rb") as f:
            return tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ProbeError("can't read %s: %s" % (path, error))


def netlists(config_path):
    """{cell: path} of the netlist that the configuration simulates for each cell, the parents and
    the files of [spice] include. The [[cell]] entries of the files it includes count too."""
    config = load(config_path)
    included = config.get("include", [])
    for path in [included] if isinstance(included, str) else included:
        config.setdefault("cell", []).extend(load(os.path.join(ROOT, path)).get("cell", []))
    library = config.get("library", {})
    schematic = library.get("schematic", "cells/{cell}.spice")
    out = {}
    cells = list(library.get("cells", []))
    for cell in cells:
        out[cell] = library.get("extracted", schematic).replace("{cell}", cell)
    for entry in config.get("cell", []):
        if entry.get("extracted"):
            out[entry["name"]] = entry["extracted"]
    for path in config.get("spice", {}).get("include", []):
        out[os.path.splitext(os.path.basename(path))[0]] = path
    for parent in ("shira_stage", "shira_load"):
        out.setdefault(parent, "cells/%s.spice" % parent)
    return out, [b["deck"] for b in config.get("bench", []) if "deck" in b]


def check(config_path, extra_decks=()):
    """[(where, probe, reason)] of every probe that names no net of the simulated netlists."""
    paths, decks = netlists(config_path)
    cells = {}
    for cell, path in paths.items():
        full = os.path.join(ROOT, path)
        if not os.path.exists(full):
            raise ProbeError("%s: the netlist of %s, %s, is missing" % (config_path, cell, path))
        for name, body in read_subckts(full).items():
            if name == cell or name not in cells:
                cells[name] = body
    misses = []
    for deck in list(decks) + list(extra_decks):
        probes, instances = deck_probes(os.path.join(ROOT, deck))
        for where, probe in probes:
            reason = resolve(probe, instances, cells)
            if reason:
                misses.append((where, probe, reason))
    return misses


def main():
    args = sys.argv[1:]
    if not args:
        print("probe_nets: give CONFIG [DECK ...] groups, each CONFIG a signoff/*.toml", file=sys.stderr)
        sys.exit(2)
    groups, failed = [], False
    for arg in args:
        if arg.endswith(".toml"):
            groups.append((arg, []))
        elif groups:
            matches = sorted(glob.glob(os.path.join(ROOT, arg)))
            groups[-1][1].extend([os.path.relpath(p, ROOT) for p in matches] or [arg])
        else:
            print("probe_nets: %s comes before any configuration" % arg, file=sys.stderr)
            sys.exit(2)
    for config, extra in groups:
        try:
            misses = check(config, extra)
        except ProbeError as error:
            print("probe_nets: %s" % error, file=sys.stderr)
            sys.exit(1)
        for where, probe, reason in misses:
            print("probe_nets: %s: %s names %s, but %s" % (config, where, probe, reason), file=sys.stderr)
            failed = True
        if not misses:
            print("probe_nets: %s: every probed net is in the simulated netlists" % config)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
