import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (CUT, M1, M2, M3, M5, NWELL, PITCH, PSD, TM1, TRACK, TV1, V1, V2, V4, Drawing, Row, Unit,  # noqa: E402
                  db, nmos, pmos, snap, tap, write)

PORTS = ["vinp", "vinn", "rp", "rn", "vcm", "clkc", "q1", "q1b", "q2", "q2b", "d", "vdd", "vss"]
PROBED = ["gp", "gn", "xa", "xb", "na", "nb", "ya", "yb", "db", "clkd", "ckb"]

# Every net of side A (gp, the input vinp, latch side xa) and its twin on side B. Side B is side A mirrored
# about x = 0 with these names swapped.
TWINS = {"gp": "gn", "bip": "bin", "brp": "brn", "vinp": "vinn", "rn": "rp", "na": "nb", "xa": "xb",
         "ya": "yb", "d": "db", "q1": "q1b"}
TWINS.update({b: a for a, b in list(TWINS.items())})

# TRACK PLAN
# Positions in 0.6 um steps from the axis; side A's tracks left, side B's mirrored right. Clocks and
# supplies have a track on either side (NET and NET', both reached by each of their straps) or one on the
# axis, so twin nets see them alike: a lone q2 track beside bin moved the thresholds by 16 mV (q2 falls
# while the bottom plates float), and 0.1 fF more from clkd on xb than on xa moved them by 9 mV. No clock
# lies beside another clock or a supply (vss and vdd beside clkd made 19 of its 32 fF). The switch
# network above and the latch below share only the supplies and clkd, so their other positions serve one
# net in each part. The latch's units lie at the axis, under its tracks, so its straps are short (each
# fF on xa or xb cost 18 ps at slow); the axis itself is kept for the cross-coupled gates' crossings.
POSITIONS = {
    # both parts; the supplies' rails at the band's edges, the full height of the cell
    "clkd": -4, "vss": -12, "vdd": 13,
    # switch network and caps; no clock beside clkd or another clock
    "ckb": 0, "q2b": -1, "clkc": -2, "q2": -6, "bip": -7, "brp": -8, "rn": -9, "vinp": -10, "vcm": -11,
    # latch; tl ends at the tail, above the crossings
    "tl": -2, "xa": -3, "d": -5, "na": -6, "ya": -7, "q1": -8,
}
TWINNED = ["clkd", "q2b", "q2", "clkc", "vcm", "tl", "vss", "vdd"]
POSITIONS.update({TWINS[net]: -k for net, k in list(POSITIONS.items()) if net in TWINS})
POSITIONS.update({net + "'": -POSITIONS[net] for net in TWINNED})
SIDE_GAP = 1.0  # between the band and the first unit on either side
SWITCH_START = (max(abs(k) for k in POSITIONS.values()) + 0.5) * PITCH + SIDE_GAP

# THRESHOLD CAPS
# side A, innermost first: (bottom-plate net, size); the top plates are all gp
CAPS = [("brp", 3.15), ("bip", 6.3), ("q2", 4.2)]
CAP_AXIS = 1.0  # from the axis to the inner cap's edge
CAP_GAP = 1.8  # between MIMs: both Metal5 margins and their spacing
# the TopMetal1 bar that joins a side's top plates, along the caps' base: inside the small caps' top
# plates, which the kit's PCell insets by up to 0.315 um
BAR = (0.35, 2.05)
LANES = {"brp": 2.4, "bip": 3.0, "q2": 3.6}  # bottom-plate jumpers above the base, clear of the bar


class MirrorRow(Row):
    """A row drawn mirror-symmetric about x = 0. A strap slot or a gate level may hold a pair (side-A net,
    side-B net): the two straps share a height and each runs only from its own strips or gates to its own
    track, so twins get equal straps. Every strap ends 0.15 um past its outer via.

    A gate named "net~" takes the net of the other side. The two crossing straps twist at the axis: each
    runs at its unit's level on its own side and two levels further out on the other, so both see the
    same neighbours (a free level between them, as their coupling cost 47 ps at slow). One changes level
    by an M2 jog on the axis, the other by an M3 Z over it; the jog keeps a little more M2 by the axis,
    so the rows alternate which side takes it (jog)."""

    def levels(self):
        """Gate levels, with the further level that each crossing strap takes on the other side."""
        found = set(Row.levels(self))
        for _, unit in self.units:
            if unit.gate.endswith("~"):
                found.add(unit.level + (2 if unit.level > 0 else -2))
        return sorted(found)

    def sd_straps(self):
        found = {}
        for slot, place in Row.sd_straps(self).items():
            for net in slot if isinstance(slot, tuple) else (slot,):
                found[net] = place
        return found

    def draw(self):
        d, y, finger = self.d, self.y, self.finger
        straps = self.sd_straps()
        raised = {net for slot in self.up for net in (slot if isinstance(slot, tuple) else (slot,))}
        spans = {}  # (level or 0, net, to its track): [x0, x1] that the strap must cover
        twists = []

        def cover(key, x0, x1):
            low, high = spans.setdefault(key, [x0, x1])
            spans[key] = [min(low, x0), max(high, x1)]

        for x, unit in self.units:
            d.pcell(unit.kind, {"w": f"{snap(finger * unit.nf):g}u", "l": f"{unit.length:g}u", "ng": str(unit.nf)}, x, y)
            for xc, net in unit.strips(x):
                low, high = straps[net]
                if net in raised:
                    d.box(M1, xc - 0.08, y + finger - 0.1, xc + 0.08, high)
                d.box(M1, xc - 0.105, low, xc + 0.105, high)
                d.cuts(V1, xc - 0.105, low, xc + 0.105, high)
                cover((0, net, True), xc - 0.15, xc + 0.15)
            if unit.level:
                self.gate(x, unit)
                gates = unit.gates(x)
                x0, x1 = gates[0][0], gates[-1][1]
                if x1 - x0 < 0.3:
                    x0, x1 = snap((x0 + x1) / 2 - 0.15), snap((x0 + x1) / 2 + 0.15)
                net = unit.gate.rstrip("~")
                if net == unit.gate:
                    cover((unit.level, net, True), x0, x1)
                    continue
                far = unit.level + (2 if unit.level > 0 else -2)
                side = -1 if x < 0 else 1
                # the jog side's straps meet its jog at +-0.15 past the axis, the other's its Z at +-0.45
                jog = side == self.jog
                near_end, far_start = (-side * 0.15, side * 0.15) if jog else (side * 0.45, -side * 0.45)
                cover((unit.level, net, False), min(x0, near_end), max(x1, near_end))
                cover((far, net, True), far_start, far_start)
                twists.append((jog, side, unit.level, far))

        drawn = {}  # strap height: [(x0, x1, net)]
        for (level, net, joined), (x0, x1) in spans.items():
            tracks = [name for name in (net, net + "'") if joined and name in d.tracks]
            x0 = min([x0] + [d.tracks[name] - TRACK for name in tracks])
            x1 = max([x1] + [d.tracks[name] + TRACK for name in tracks])
            if net not in TWINS:  # a shared net's strap spans both sides alike, past its one track
                x0, x1 = min(x0, -x1), max(x1, -x0)
            low, high = self.strap(level) if level else straps[net]
            for other0, other1, other in drawn.setdefault((low, high), []):
                if x0 < other1 + 0.21 and other0 < x1 + 0.21:
                    raise ValueError(f"straps of {net} and {other} meet at y {low}")
            drawn[(low, high)].append((x0, x1, net))
            d.box(M2, x0, low, x1, high)
            for name in tracks:
                d.via2(name, low, high)

        for jog, side, near, far in twists:
            (near0, near1), (far0, far1) = self.strap(near), self.strap(far)
            if jog:
                d.box(M2, -0.15, min(near0, far0), 0.15, max(near1, far1))
                continue
            # a Z turned about the axis, so it meets the tracks on both sides alike
            a, b = snap((near0 + near1) / 2), snap((far0 + far1) / 2)
            middle = snap((a + b) / 2)
            for x, yc in ((side * 0.6, a), (-side * 0.6, b)):
                d.box(V2, x - CUT / 2, yc - CUT / 2, x + CUT / 2, yc + CUT / 2)
                d.box(M3, x - 0.15, min(yc, middle) - 0.15, x + 0.15, max(yc, middle) + 0.15)
            d.box(M3, -0.75, middle - 0.15, 0.75, middle + 0.15)
        x0, x1 = self.extent()
        if self.kind == "pmos":
            d.box(PSD, x0 - 0.18, y - 0.3, x1 + 0.18, y + finger + 0.3)


def twin(unit):
    """The unit's mirror image on side B: strips in reverse order, nets swapped."""
    source, drain = (unit.source, unit.drain) if unit.nf % 2 == 0 else (unit.drain, unit.source)

    def name(net):
        return TWINS.get(net.rstrip("~"), net.rstrip("~")) + ("~" if net.endswith("~") else "")

    return Unit(unit.kind, unit.nf, unit.length, name(source), name(drain), name(unit.gate), unit.level)


def mirrored(d, start, kind, finger, inside, up, side, middle=(), jog=1):
    """A MirrorRow: side holds units from the axis outward, placed leftward from x = -start and mirrored to
    the right; middle holds shared units, the first centred on the axis and any others to its right. With
    start None the side units begin 0.6 um past the first middle unit, or 0.3 um from the axis."""
    row = MirrorRow(d, kind, 0, finger, inside=inside, up=up)
    row.jog = jog
    if start is None:
        start = middle[0].width / 2 + 0.6 if middle else 0.3
    edge = start
    for unit in side:
        x = snap(-edge - unit.width)
        row.add(x, unit)
        row.add(snap(-x - unit.width), twin(unit))
        edge = -x + 0.6
    x = snap(-middle[0].width / 2) if middle else 0
    for unit in middle:
        row.add(x, unit)
        x = snap(x + unit.width + 0.6)
    return row


def stacked(rows, top, gap=0.6):
    """Place rows from the top down, gap apart; returns the lowest edge."""
    y = top
    for row in rows:
        above, below = row.top(), row.bottom()  # from the row's own origin, as it is still at 0
        row.y = snap(y - above)
        y = row.y + below - gap
    return y + gap


def column(d, items, top, left, right):
    """Tie strips and groups of rows from the top down. A tie is an ntap1 or ptap1 strip (every device
    within 20 um of one, LU.a and LU.b), 0.6 um from the rows beside it; a change of well between two
    rows leaves 1.0 um. Each run of PMOS rows and ntap strips is one n-well, 0.41 um past the outer
    diffusions. Returns the bottom edge."""
    y, last, wells = top, None, []
    for item in items:
        if isinstance(item, str):
            tie = snap(y - (0.6 if last in ("pmos", "nmos") else 0) - 1.0)
            rail = "vdd" if item == "ntap1" else "vss"
            tap(d, item, left, right, tie, rail)
            d.via2(rail + "'", tie + 0.2, tie + 0.8)
            edges, y = (tie + 1.24, tie - 0.24), tie
        else:
            kind, rows = item
            gap = 0.6 if last in (None, "ntap1", "ptap1", kind) else 1.0
            y = stacked(rows, y - gap)
            for row in rows:
                row.draw()
            edges = (rows[0].y + rows[0].finger + 0.41, rows[-1].y - 0.41)
            item = kind
        if item in ("pmos", "ntap1"):
            if last in ("pmos", "ntap1"):
                wells[-1][1] = edges[1]
            else:
                wells.append(list(edges))
        last = item
    for high, low in wells:
        d.box(NWELL, left - 0.6, low, right + 0.6, high)
    return y


def groups(d):
    """The switch network under the caps, its clkd inverter next to the latch; then the latch from its tail
    down, its PMOS rows next to the cross-coupled NMOS, so xa and xb stay short; then the SR latch's
    NMOS next to its PMOS."""
    p = lambda *spec: mirrored(d, SWITCH_START, "pmos", *spec)  # noqa: E731
    n = lambda *spec: mirrored(d, SWITCH_START, "nmos", *spec)  # noqa: E731
    switch_pmos = [
        # vcm and reference switches; a free level between the clocks' gate straps
        p(1.5, [("bip", "bin"), "vcm"], [("brp", "brn"), ("rn", "rp")],
          [pmos(2, 0.13, "vcm", "bip", "q2b", -1), pmos(1, 0.13, "vcm", "brp", "q2b", -1),
           pmos(1, 0.13, "rn", "brp", "clkc", -3)]),
        # top-plate reset, gp and gn strapped outboard; the ckb inverter's PMOS
        p(2.0, ["vdd", ("gp", "gn"), "ckb"], [], [pmos(1, 0.13, "gp", "vdd", "q2b", 1)],
          [pmos(2, 0.13, "vdd", "ckb", "clkc", -1)]),
        # input switch, with the clkd inverter's PMOS, next to the latch
        p(3.0, [("vinp", "vinn"), ("bip", "bin"), "vdd", "clkd"], [], [pmos(2, 0.13, "vinp", "bip", "clkc", 1)],
          [pmos(1, 0.13, "vdd", "clkd", "ckb", -1)]),
    ]
    switch_nmos = [
        # input switch
        n(3.0, [("vinp", "vinn"), ("bip", "bin")], [], [nmos(2, 0.13, "vinp", "bip", "ckb", 1)]),
        # the ckb inverter's NMOS
        n(2.0, ["vss", "ckb"], [], [], [nmos(1, 0.13, "vss", "ckb", "clkc", 1)]),
        # vcm and reference switches, with the clkd inverter's NMOS, next to the latch; a free level between
        # the clocks' gate straps
        n(1.5, [("bip", "bin"), "vcm"], [("brp", "brn"), ("rn", "rp"), "vss", "clkd"],
          [nmos(2, 0.13, "vcm", "bip", "q2", -1), nmos(1, 0.13, "vcm", "brp", "q2", -1),
           nmos(1, 0.13, "rn", "brp", "ckb", -3)], [nmos(1, 0.13, "vss", "clkd", "ckb", -3)]),
    ]
    p = lambda *spec, **options: mirrored(d, None, "pmos", *spec, **options)  # noqa: E731
    n = lambda *spec, **options: mirrored(d, None, "nmos", *spec, **options)  # noqa: E731
    latch_nmos = [
        # tail, centred
        n(2.0, ["vss", "tl"], [], [], [nmos(2, 0.13, "vss", "tl", "clkd", 1)]),
        # input pair, gates strapped outboard
        n(2.5, ["tl", ("na", "nb")], [], [nmos(2, 0.3, "tl", "na", "gp", 1)]),
        # cross-coupled NMOS; the crossings below, away from the tail row's clkd and tl
        n(1.5, [("na", "nb"), ("xa", "xb")], [], [nmos(2, 0.2, "na", "xa", "xb~", -1)]),
        # output inverters
        n(0.7, ["vss"], [("ya", "yb")], [nmos(1, 0.13, "vss", "ya", "xa", -1)]),
    ]
    latch_pmos = [
        # na and nb reset and equalizer
        p(0.6, ["vdd"], [("na", "nb")], [pmos(1, 0.13, "vdd", "na", "clkd", -1)], [pmos(1, 0.13, "na", "nb", "clkd", -1)]),
        # xa and xb reset and equalizer
        p(0.6, ["vdd"], [("xa", "xb")], [pmos(1, 0.13, "vdd", "xa", "clkd", -1)], [pmos(1, 0.13, "xa", "xb", "clkd", -1)]),
        # cross-coupled PMOS and SR latch drivers; the crossings below, away from the reset row's clkd
        p(2.0, ["vdd", ("xa", "xb"), ("d", "db")], [],
          [pmos(1, 0.2, "vdd", "xa", "xb~", -1), pmos(1, 0.13, "vdd", "d", "xa", -3)], jog=-1),
        # output inverters
        p(1.4, ["vdd", ("ya", "yb")], [], [pmos(1, 0.13, "vdd", "ya", "xa", 1)]),
        # SR latch keepers
        p(0.3, [], ["vdd", ("d", "db")], [pmos(1, 0.5, "vdd", "d", "db~", -1)]),
    ]
    sr_nmos = [
        # SR latch keepers
        n(0.3, [], ["vss", ("d", "db")], [nmos(1, 0.5, "vss", "d", "db~", -1)]),
        # SR latch drivers
        n(1.0, [], ["vss", ("d", "db")], [nmos(1, 0.13, "vss", "d", "yb~", -1)]),
    ]
    return ["ntap1", ("pmos", switch_pmos), ("nmos", switch_nmos), "ptap1", ("nmos", latch_nmos),
            ("pmos", latch_pmos), "ntap1", ("nmos", sr_nmos), "ptap1"]


def separate(d, clearance=0.6):
    """Tracks that share a position must keep clear of each other along it."""
    spans = {}
    for net, x in d.tracks.items():
        low, high = d.reach[net]
        if low is not None:
            spans.setdefault(round(x, 3), []).append((low, high, net))
    for found in spans.values():
        found.sort()
        for (_, high, net), (low, _, other) in zip(found, found[1:]):
            if low - high < clearance:
                raise ValueError(f"tracks of {net} and {other} meet at x {d.tracks[net]}")


def caps(d, base):
    """Cr, Cin and Ccm of each side in one row, side B mirrored. A side's three top plates are one TopMetal1
    bar along their base, led past the outer cap and down to M4 at its outboard track; the bar crosses only
    one of Cr's Metal5 margins. Each bottom plate goes down in the cap's inner margin to an M4 jumper to
    its track, above the bar, one lane for each twin pair."""
    for side, top_net in ((-1, "gp"), (1, "gn")):
        edge = CAP_AXIS
        for net, size in CAPS:
            d.pcell("cmim", {"w": f"{size:g}u", "l": f"{size:g}u"}, edge if side > 0 else -edge - size, base)
            plate, lane = side * (edge - 0.3), snap(base + LANES[net])
            d.box(V4, plate - 0.095, lane - 0.095, plate + 0.095, lane + 0.095)
            d.jumper(net if side < 0 else TWINS.get(net, net + "'"), plate, lane, cut=False)
            edge += size + CAP_GAP
        # top plates: TopMetal1 from inside Cr out past Ccm, TopVia1 to an M5 island, Via4 to M4
        outer = side * (edge - CAP_GAP)
        far = outer + side * 3.6
        middle = snap(base + sum(BAR) / 2)
        d.box(TM1, side * (CAP_AXIS + CAPS[0][1] - 1.0), base + BAR[0], far, base + BAR[1])
        d.box(M5, outer + side * 1.3, middle - 0.8, far - side * 0.1, middle + 0.8)
        via = far - side * 0.9
        d.box(TV1, via - 0.21, middle - 0.21, via + 0.21, middle + 0.21)
        stub = outer + side * 1.6
        d.box(V4, stub - 0.095, middle - 0.095, stub + 0.095, middle + 0.095)
        d.jumper(top_net, stub, middle, cut=False)


def comparator(layout):
    d = Drawing(layout, "shira_comp")
    for net, k in POSITIONS.items():
        d.tracks[net], d.reach[net] = snap(k * PITCH), [None, None]
    stack = groups(d)
    right = max(row.extent()[1] for item in stack if not isinstance(item, str) for row in item[1])
    # gp and gn: outboard of every row, joined at the caps by an M4 jumper from their top-plate bars
    d.band(["gp"], snap(-right - 1.0 - TRACK / 2))
    d.band(["gn"], snap(right + 1.0 - TRACK / 2))
    bottom = column(d, stack, 0.0, -right, right)
    caps(d, 1.5)
    # q1 and q1b are unused inside: a labelled stub each below the last tie
    for net in ("q1", "q1b"):
        d.touch(net, bottom - 1.0)
    for net in ("vss", "vss'", "vdd", "vdd'"):
        d.touch(net, bottom)
        d.touch(net, 0.0)
    separate(d)
    d.finish(labels=PORTS + PROBED)
    return d


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    write(layout, [comparator(layout)])


if __name__ == "__main__":
    main()
