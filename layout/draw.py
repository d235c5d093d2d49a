import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", KIT)
sys.path[:0] = [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

# LAYERS
POLY, CONT, M1, PSD, NWELL = (5, 0), (6, 0), (8, 0), (14, 0), (31, 0)
M2, M3, M4, M5, TM1 = (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
V1, V2, V3, V4, TV1 = (19, 0), (29, 0), (49, 0), (66, 0), (125, 0)
LABEL = 25

# TRACK PLAN (um)
PITCH = 0.6  # M3 tracks of the band: 0.3 wide, 0.3 apart
TRACK = 0.3
LEVEL = 0.6  # strap levels above and below a row: 0.36 straps, 0.24 apart
STRAP = 0.36
SD_STRAP = 0.8  # source and drain straps: narrow, for less capacitance to the strips below
BOOST_PITCH = 1.2  # a booster's tracks: wide apart, as its inner nodes set the boost loop's phase margin
JUMP = 0.8  # M4 jumpers: 0.3 wide
CUT = 0.19  # Via1 to Via3
CUT_PITCH = 0.42


def um(value):
    return int(round(value * 200)) * 5


def snap(value):
    return um(value) / 1000


class Drawing:
    """One cell being drawn: shapes in um, and the band of vertical M3 tracks that joins its nets."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.tracks = {}  # net: x of its M3 track
        self.reach = {}  # net: [lowest, highest] y that its track must reach

    def layer(self, spec):
        return self.layout.layer(*spec)

    def box(self, spec, x0, y0, x1, y1):
        self.cell.shapes(self.layer(spec)).insert(db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1))))

    def label(self, metal, net, x, y):
        self.cell.shapes(self.layout.layer(metal[0], LABEL)).insert(db.Text(net, db.Trans(um(x), um(y))))

    def place(self, child, x, y, mirror=False):
        turn = db.Trans(db.Trans.M90, um(x), um(y)) if mirror else db.Trans(um(x), um(y))
        self.cell.insert(db.CellInstArray(child.cell_index(), turn))

    def pcell(self, name, params, x, y):
        made = self.layout.create_cell(name, "SG13_dev", params)
        self.cell.insert(db.CellInstArray(made.cell_index(), db.Trans(um(x), um(y))))

    def band(self, nets, x0, pitch=PITCH):
        """Give each net a track, left to right from x0."""
        for n, net in enumerate(nets):
            self.tracks[net] = x0 + TRACK / 2 + n * pitch
            self.reach.setdefault(net, [None, None])

    def touch(self, net, y):
        low, high = self.reach.setdefault(net, [None, None])
        self.reach[net] = [y if low is None else min(low, y), y if high is None else max(high, y)]

    def cuts(self, spec, x0, y0, x1, y1, end=0.05, size=CUT, pitch=CUT_PITCH):
        """A column or row of square cuts along the long side of (x0, y0, x1, y1), end from its ends."""
        width, height = x1 - x0, y1 - y0
        along_y = height >= width
        room = (height if along_y else width) - 2 * end
        count = max(1, int((room - size) / pitch + 1e-6) + 1)
        start = (y0 if along_y else x0) + end + (room - size - (count - 1) * pitch) / 2
        middle = snap(((x0 + x1) if along_y else (y0 + y1)) / 2 - size / 2)
        for n in range(count):
            low = snap(start + n * pitch)
            if along_y:
                self.box(spec, middle, low, middle + size, low + size)
            else:
                self.box(spec, low, middle, low + size, middle + size)

    def via2(self, net, y0, y1):
        """Join an M2 strap spanning (y0, y1) to the net's track."""
        x = self.tracks[net]
        self.cuts(V2, x - TRACK / 2, y0, x + TRACK / 2, y1)
        self.touch(net, y0)
        self.touch(net, y1)

    def jumper(self, net, x, y, cut=True):
        """An M4 jumper at y from x (an M3 point, or with cut False a Via4 already drawn) to the net's track."""
        xt = self.tracks[net]
        self.box(M4, min(x, xt) - 0.15, y - 0.15, max(x, xt) + 0.15, y + 0.15)
        for end in (x, xt) if cut else (xt,):
            self.box(V3, snap(end - CUT / 2), snap(y - CUT / 2), snap(end - CUT / 2) + CUT, snap(y - CUT / 2) + CUT)
        self.touch(net, y - 0.15)
        self.touch(net, y + 0.15)

    def finish(self, labels=()):
        """Draw the tracks, and label the named nets on them."""
        for net, x in self.tracks.items():
            low, high = self.reach[net]
            if low is None:
                continue
            if high - low < 0.6:  # M3.d: least area
                low, high = (low + high) / 2 - 0.3, (low + high) / 2 + 0.3
            self.box(M3, x - TRACK / 2, low, x + TRACK / 2, high)
            if net in labels:
                self.label(M3, net, x, (low + high) / 2)


class Unit:
    """A multi-finger transistor of a row: strips alternate source and drain, from the left.

    Every finger is as wide as the schematic's w/ng, since the kit's model depends on it (15 um fingers in
    place of 10 um gave the fold sinks 22% more current at the same bias)."""

    def __init__(self, kind, nf, length, source, drain, gate, level=None):
        self.kind, self.nf, self.length = kind, nf, length
        self.source, self.drain, self.gate = source, drain, gate
        self.level = level  # gate strap level: 1, 2 .. above the row, -1, -2 .. below
        self.pitch = 0.38 + length
        self.width = 0.30 + nf * self.pitch

    def strips(self, x):
        return [(x + 0.15 + i * self.pitch, self.source if i % 2 == 0 else self.drain) for i in range(self.nf + 1)]

    def gates(self, x):
        return [(x + 0.34 + j * self.pitch, x + 0.34 + j * self.pitch + self.length) for j in range(self.nf)]


class Row:
    """Transistors side by side on one finger width, with horizontal M2 straps for their nets.

    Source and drain straps lie over the diffusion (inside) or above it (up, M1 strips carried up);
    gate straps lie above or below, at the level each unit names."""

    def __init__(self, drawing, kind, y, finger, inside=(), up=(), gap=0.6, strap=SD_STRAP):
        self.d, self.kind, self.y, self.finger, self.sd_height = drawing, kind, y, finger, strap
        self.inside, self.up, self.gap = list(inside), list(up), gap
        self.units = []  # (x, Unit)

    def add(self, x, unit):
        self.units.append((x, unit))
        return x + unit.width + self.gap

    def extent(self):
        return min(x for x, _ in self.units), max(x + unit.width for x, unit in self.units)

    def levels(self):
        return sorted({unit.level for _, unit in self.units if unit.level})

    def strap(self, level):
        """(y0, y1) of a gate strap level."""
        if level > 0:
            low = self.y + self.finger + 0.18 + (level - 1) * LEVEL
            return low, low + STRAP
        high = self.y - 0.18 - (-level - 1) * LEVEL
        return high - STRAP, high

    def top(self):
        high = [self.strap(level)[1] for level in self.levels() if level > 0]
        if self.up:
            high.append(self.y + self.finger + 0.25 + len(self.up) * LEVEL)
        return max(high + [self.y + self.finger + 0.18])

    def bottom(self):
        low = [self.strap(level)[0] for level in self.levels() if level < 0]
        return min(low + [self.y - 0.18])

    def sd_straps(self):
        """{net: (y0, y1)} of the source and drain straps."""
        found, count = {}, len(self.inside)
        if count:
            room = (self.finger - 0.2 - (count - 1) * 0.25) / count
            height = min(snap(room - 0.0025), self.sd_height)
            if height < 0.29:
                raise ValueError(f"{count} straps do not fit on {self.finger} um fingers")
            for n, net in enumerate(self.inside):
                low = snap(self.y + 0.1 + n * (room + 0.25) + (room - height) / 2)
                found[net] = (low, low + height)
        for n, net in enumerate(self.up):
            low = snap(self.y + self.finger + 0.25 + n * LEVEL)
            found[net] = (low, low + STRAP)
        return found

    def draw(self):
        """Draw devices and straps; each strap runs over the units and on to its net's track."""
        d, y, finger = self.d, self.y, self.finger
        straps = self.sd_straps()
        gate_nets = {}
        for x, unit in self.units:
            d.pcell(unit.kind, {"w": f"{snap(finger * unit.nf):g}u", "l": f"{unit.length:g}u", "ng": str(unit.nf)}, x, y)
            for xc, net in unit.strips(x):
                low, high = straps[net]
                if net in self.up:
                    d.box(M1, xc - 0.08, y + finger - 0.1, xc + 0.08, high)
                d.box(M1, xc - 0.105, low, xc + 0.105, high)
                d.cuts(V1, xc - 0.105, low, xc + 0.105, high)
            if unit.level:
                self.gate(x, unit)
                gate_nets.setdefault(unit.level, set()).add(unit.gate)

        def span(net):
            xs = [d.tracks[net] - TRACK, d.tracks[net] + TRACK]
            for x, unit in self.units:
                if net in (unit.source, unit.drain, unit.gate):
                    xs += [x, x + unit.width]
            return min(xs), max(xs)

        for net, (low, high) in straps.items():
            d.box(M2, span(net)[0], low, span(net)[1], high)
            d.via2(net, low, high)
        for level, nets in gate_nets.items():
            if len(nets) != 1:
                raise ValueError(f"gate level {level} holds {nets}")
            net, (low, high) = nets.pop(), self.strap(level)
            d.box(M2, span(net)[0], low, span(net)[1], high)
            d.via2(net, low, high)
        x0, x1 = self.extent()
        if self.kind == "pmos":
            d.box(PSD, x0 - 0.18, y - 0.3, x1 + 0.18, y + finger + 0.3)

    def gate(self, x, unit):
        d, low, high = self.d, *self.strap(unit.level)
        spans = unit.gates(x)
        x0, x1 = spans[0][0], spans[-1][1]
        if x1 - x0 < 0.3:
            middle = (x0 + x1) / 2
            x0, x1 = snap(middle - 0.15), snap(middle + 0.15)
        edge = self.y + self.finger + 0.18 if unit.level > 0 else self.y - 0.18
        for g0, g1 in spans:
            if abs(edge - (low if unit.level > 0 else high)) > 1e-6:
                d.box(POLY, g0, edge, g1, low if unit.level > 0 else high)
        d.box(POLY, x0, low, x1, high)
        d.box(M1, x0, low, x1, high)
        d.cuts(CONT, x0, low, x1, high, end=0.07, size=0.16, pitch=0.36)
        d.cuts(V1, x0, low, x1, high, end=0.06)


def tap(d, kind, x0, x1, y, net):
    """A substrate (ptap1) or well (ntap1) tie strip, 1 um tall, strapped in M2 to its track."""
    length = snap(x1 - x0)
    d.pcell(kind, {"w": f"{length:g}u", "l": "1u"}, x0, y)
    d.cuts(V1, x0 + 0.2, y + 0.2, x1 - 0.2, y + 0.8, end=0.1)
    left, right = min(x0, d.tracks[net] - TRACK), max(x1, d.tracks[net] + TRACK)
    d.box(M2, left, y + 0.2, right, y + 0.8)
    d.via2(net, y + 0.2, y + 0.8)


def stack(d, specs, x0, top, gap=0.6, strap=SD_STRAP):
    """Lay out rows from the top down. Each spec is (kind, finger, inside, units[, up]); a unit is a Unit,
    placed right of the one before from x0, or (x, Unit)."""
    rows, y = [], top
    for kind, finger, inside, units, *up in specs:
        row = Row(d, kind, 0, finger, inside=inside, up=up[0] if up else (), strap=strap)
        x = x0
        for unit in units:
            x = row.add(*unit) if isinstance(unit, tuple) else row.add(x, unit)
        above, below = row.top(), row.bottom()
        row.y = snap(y - above)
        rows.append(row)
        y = row.y + below - gap
    return rows


def cap(d, x, y, side, top_net, bottom_net, size, middle=None, low=None):
    """A cmim whose MIM starts at (x, y); its plates go down to M4 stubs, the top plate's at the given side
    (+1 right, -1 left) at height middle, the bottom plate's at the other side at height low.
    Returns the two stubs' (net, x, y) for jumpers."""
    d.pcell("cmim", {"w": f"{size:g}u", "l": f"{size:g}u"}, x, y)
    middle = snap(y + size / 2) if middle is None else middle
    # top plate: TopMetal1 out past the bottom plate, TopVia1 to an M5 island, Via4 to M4
    edge = x + size if side > 0 else x
    far = edge + side * 3.6
    d.box(TM1, edge - side * 1.0, middle - 1.0, far, middle + 1.0)
    island = (edge + side * 1.3, far - side * 0.1)
    d.box(M5, *sorted(island)[:1], middle - 0.8, *sorted(island)[1:], middle + 0.8)
    via = far - side * 0.9
    d.box(TV1, via - 0.21, middle - 0.21, via + 0.21, middle + 0.21)
    stub = edge + side * 1.6
    d.box(V4, stub - 0.095, middle - 0.095, stub + 0.095, middle + 0.095)
    # bottom plate: Via4 in the margin of the M5 plate on the other side
    plate = (x - 0.3) if side > 0 else (x + size + 0.3)
    low = snap(y + 0.8) if low is None else low
    d.box(V4, plate - 0.095, low - 0.095, plate + 0.095, low + 0.095)
    return (top_net, stub, middle), (bottom_net, plate, low)


LU_B = 19.5  # LU.b allows 20 um from any part of an NMOS diffusion to a ptap1 strip, less 0.5 um spare


def tied_rows(d, specs, x0, top, above, strap=SD_STRAP):
    """NMOS rows from the top down, 0.6 um apart, with a ptap1 strip between two rows wherever a part of a
    diffusion would otherwise lie more than LU_B from every strip. A run of rows between two strips is
    within reach of both when the strips are at most 2 LU_B apart; above is the lower edge of the strip
    over the first row, or None where there is none.
    Returns the rows and the lower edges of the strips drawn between them."""
    rows, ties, ceiling = [], [], above

    def reach(row):
        return ceiling - (row.bottom() - 0.6)  # to the top of the strip that would close the run under row

    for spec in specs:
        row = stack(d, [spec], x0, rows[-1].bottom() - 0.6 if rows else top, strap=strap)[0]
        if ceiling is None:
            ceiling = row.y + row.finger + LU_B  # no strip above: the run has only the one below
        if reach(row) > 2 * LU_B and rows:
            ties.append(snap(rows[-1].bottom() - 1.6))
            ceiling = ties[-1]
            row = stack(d, [spec], x0, ceiling - 0.6, strap=strap)[0]
        if reach(row) > 2 * LU_B:
            raise ValueError(f"a {row.finger} um row does not fit between two ptap1 strips (LU.b)")
        rows.append(row)
    return rows, ties


class Block:
    """PMOS rows in an n-well with an ntap1 strip above, between and below them (LU.a: a tie within 20 um),
    then NMOS rows between ptap1 strips, with more strips between them where LU.b needs one (tied_rows).
    Rows are laid out at once; draw() needs the tracks."""

    def __init__(self, d, upper, lower, x0, top, well_net, body_net, well_gap=1.6, strap=SD_STRAP):
        self.d, self.well_net, self.body_net, self.x0 = d, well_net, body_net, x0
        self.top, self.upper, self.ties = top, [], []
        low = top
        if upper:
            self.ties.append(snap(top - 1.0))
            for spec in upper:
                row = stack(d, [spec], x0, self.ties[-1] - 0.6, strap=strap)[0]
                self.upper.append(row)
                self.ties.append(snap(row.bottom() - 1.6))
            low = self.ties[-1] - 0.5
        self.ptie = snap(low - well_gap - 1.0) if lower and upper else None
        self.lower, self.pties = [], []
        if lower:
            first = self.ptie - 0.6 if self.ptie else low - well_gap
            self.lower, self.pties = tied_rows(d, lower, x0, first, self.ptie, strap=strap)
        self.right = max(row.extent()[1] for row in self.upper + self.lower)
        self.bottom = min(row.bottom() for row in self.upper + self.lower) - 1.6
        self.well_bottom = low

    def draw(self):
        d = self.d
        for row in self.upper + self.lower:
            row.draw()
        if self.upper:
            for y in self.ties:
                tap(d, "ntap1", self.x0, self.right, y, self.well_net)
            d.box(NWELL, self.x0 - 0.6, self.well_bottom, self.right + 0.6, self.top + 0.24)
        if self.lower:
            tap(d, "ptap1", self.x0, self.right, self.bottom, self.body_net)
            for y in ([self.ptie] if self.ptie else []) + self.pties:
                tap(d, "ptap1", self.x0, self.right, y, self.body_net)


def pmos(nf, length, source, drain, gate, level):
    return Unit("pmos", nf, length, source, drain, gate, level)


def nmos(nf, length, source, drain, gate, level):
    return Unit("nmos", nf, length, source, drain, gate, level)


def write(layout, drawings, folder="build/gds"):
    """Each drawing's cell and its children into FOLDER/CELL.gds."""
    os.makedirs(folder, exist_ok=True)
    for drawing in drawings:
        options = db.SaveLayoutOptions()
        options.add_cell(drawing.cell.cell_index())
        layout.write(os.path.join(folder, drawing.cell.name + ".gds"), options)
