import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import M2, M3, M4, M5, TM1, TV1, V3, V4, Block, Drawing, cap, db, nmos, pmos, snap, um, write  # noqa: E402

# UNIT ARRAY (um)
UNIT = 18.2  # 0.5 pF cap_cmim
GAP = 1.8  # between MIM edges: 0.6 of Metal5 and 1.64 of TopMetal1 between neighbours
CHANNEL = 6.0  # between the middle columns: the top-plate tracks
PLATE = 0.6  # Metal5 margin of the bottom plate around the MIM
COLUMNS = [-CHANNEL / 2 - 2 * UNIT - GAP, -CHANNEL / 2 - UNIT, CHANNEL / 2, CHANNEL / 2 + UNIT + GAP]
ROWS = [-GAP / 2 - 2 * UNIT - GAP, -GAP / 2 - UNIT, GAP / 2, GAP / 2 + UNIT + GAP]
# (column, row): top plate, bottom plate. Cs and Cf of a side lie on a diagonal, the two sides mirrored.
ACTIVE = {(1, 2): ("xp", "bsp"), (2, 2): ("xn", "bsn"), (1, 1): ("xn", "bfn"), (2, 1): ("xp", "bfp")}
TOP_TRACK = 1.15  # top-plate tracks (Metal4), from the MIM edge into the channel

PORTS = ["bsp", "bsn", "bfp", "bfn", "xp", "xn", "outp", "outn", "vcmi", "vcm", "vrefp", "vrefn", "q1", "q1b",
         "q1e", "q1eb", "q2", "q2b", "dpos", "dposb", "dmid", "dmidb", "dneg", "dnegb", "vdd", "vss"]
INNER = ["tbfp", "bbfp", "tbfn", "bbfn", "tbv", "bbv", "gv", "pv", "xv", "gfp", "pfp", "xfp", "gfn", "pfn", "xfn"]

# BUS above the array (Metal4), bottom up; the side bands and the top region drop Via3 onto it
BUS = ["q1", "vss", "q1b", "vdd", "q2", "vcm", "q2b"]  # no two clocks side by side
BUS_PITCH = 1.0
BUS_Y = 43.0  # its lowest line
SIDE_X = 44.5  # the side bands' edge facing the array
RISE = BUS_Y + len(BUS) * BUS_PITCH + 0.3  # the sampling caps' bottom plates reach the top region here


class Side(Drawing):
    """A part of the top cell with its own band of tracks, drawn in local um and placed at x0, mirrored about
    the y axis if asked, so the right side is the left one's mirror image."""

    def __init__(self, layout, cell, x0=0.0, mirror=False):
        self.layout, self.cell = layout, cell
        self.tracks, self.reach = {}, {}
        self.x0, self.sign = x0, -1 if mirror else 1
        self.placed = []  # (x, Unit) of every row drawn

    def gx(self, x):
        return snap(self.x0 + self.sign * x)

    def local(self, x):
        return snap((x - self.x0) * self.sign)

    def box(self, spec, x0, y0, x1, y1):
        Drawing.box(self, spec, self.gx(x0), y0, self.gx(x1), y1)

    def label(self, metal, net, x, y):
        Drawing.label(self, metal, net, self.gx(x), y)

    def pcell(self, name, params, x, y):
        made = self.layout.create_cell(name, "SG13_dev", params)
        turn = db.Trans(db.Trans.M90, um(self.gx(x)), um(y)) if self.sign < 0 else db.Trans(um(self.gx(x)), um(y))
        self.cell.insert(db.CellInstArray(made.cell_index(), turn))

    def drop(self, net, y):
        """Via3 from the net's track to a Metal4 line at y."""
        x = self.tracks[net]
        self.box(V3, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.touch(net, y - 0.15)
        self.touch(net, y + 0.15)


def aligned(units, right, gap=0.6):
    """Units right-aligned to x = right, in the order given."""
    placed, x = [], right
    for unit in reversed(units):
        x -= unit.width
        placed.insert(0, (snap(x), unit))
        x -= gap
    return placed


def split(left, right, band, gap=1.0):
    """Units right-aligned left of the band and left-aligned right of it."""
    placed, x = aligned(left, band[0] - gap), band[1] + gap
    for unit in right:
        placed.append((snap(x), unit))
        x += unit.width + 0.6
    return placed


def blocks(d, specs, right, top):
    """Blocks from the top down, each (upper, lower, well net); bare units are right-aligned to x = right.
    Returns the lowest y."""
    def place(rows):
        return [(kind, finger, inside, units if isinstance(units[0], tuple) else aligned(units, right), *up)
                for kind, finger, inside, units, *up in rows]

    for upper, lower, well in specs:
        block = Block(d, place(upper), place(lower), 0, top, well, "vss", strap=0.5)
        d.placed += [unit for row in block.upper + block.lower for unit in row.units]
        block.x0 = min(row.extent()[0] for row in block.upper + block.lower)
        block.draw()
        top = snap((block.well_bottom if not block.lower else block.bottom) - 2.3)
    return top + 2.3


def height(layout, band, specs, right):
    """The height that blocks() will take, from a scratch drawing."""
    scratch = Side(layout, layout.create_cell("scratch"))
    scratch.band(band, 0.0)
    low = blocks(scratch, specs, right, 0.0)
    layout.delete_cell(scratch.cell.cell_index())
    return -low


def boost_specs(n, switch_rows=()):
    """The boost circuit of a bootstrapped NMOS switch (shira_sc's XMFP*, XMFN* and XMV*) in two blocks:
    the PMOS on the boot cap's top plate in their own well, then the vdd well and the NMOS rows."""
    g, p, x, tb, bb, out, on, off = (n[k] for k in ("g", "p", "x", "tb", "bb", "out", "on", "off"))
    boot_well = [("pmos", 1.5, [tb, "vdd"], [pmos(1, 0.13, tb, "vdd", g, -1)]),
                 ("pmos", 0.3, [], [pmos(1, 0.3, tb, g, p, -1)], [tb, g])]
    upper = [("pmos", 0.3, [], [pmos(1, 0.13, "vdd", p, on, -1)], ["vdd", p])] + [r for r in switch_rows if r[0] == "pmos"]
    lower = [r for r in switch_rows if r[0] == "nmos"] + [
        ("nmos", 2, [x, g], [nmos(1, 0.13, x, g, "vdd", 1)]),
        ("nmos", 0.5, [bb], [nmos(1, 0.13, bb, out, g, -1), nmos(1, 0.13, bb, p, g, -1), nmos(1, 0.13, bb, x, off, -2)],
         [out, p, x]),
        ("nmos", 1, [bb], [nmos(1, 0.13, "vss", bb, off, -1)], ["vss"]),
        ("nmos", 0.3, [], [nmos(1, 0.13, bb, p, on, -1)], [bb, p])]
    return [(boot_well, [], tb), (upper, lower, "vdd")]


def column(d, band, specs, top, tb, bb, size, beside=False):
    """A boost circuit's blocks left of the side's band from top down, its boot cap below them and the band
    (or beside, left of them), the cap's top plate led to the right. Returns the lowest y."""
    d.band(band, -len(band) * 0.6)
    right = -len(band) * 0.6 - 1.0
    low = blocks(d, specs, right, top)
    if beside:
        left = min(x for x, _ in d.placed)
        x, y = snap(left - 1.0 - 3.6 - size), snap(top - size - 1.0)
    else:
        x, y = snap(-3.8 - size), snap(low - 2.4 - size)  # under the band's lower end, where only vss runs
    for net, sx, sy in cap(d, x, y, 1, tb, bb, size):
        d.jumper(net, sx, sy, cut=False)
    return min(low, y - 0.6)


def side(layout, cell, mirror, n):
    """One side's feedback switch (boosted NMOS and a PMOS on q2b), its boost circuit and the output reset,
    drawn as the left side: band next to the array, devices left of it, boot cap below them."""
    d = Side(layout, cell, SIDE_X if mirror else -SIDE_X, mirror)
    band = [n["p"], n["x"], n["g"], n["bb"], n["tb"], n["out"], n["bf"], "q2", "vdd", "q2b", "vss", "q1", "vcm", "q1b"]
    switch_rows = [("pmos", 2, [n["bf"], n["out"], "vcm"],
                    [pmos(3, 0.13, n["bf"], n["out"], "q2b", -1), pmos(2, 0.13, "vcm", n["out"], "q1b", 1)]),
                   ("nmos", 2, [n["bf"], n["out"], "vcm"],
                    [nmos(4, 0.13, n["bf"], n["out"], n["g"], -1), nmos(2, 0.13, "vcm", n["out"], "q1", 1)])]
    boost = {"g": n["g"], "p": n["p"], "x": n["x"], "tb": n["tb"], "bb": n["bb"], "out": n["out"], "on": "q2", "off": "q2b"}
    d.low = column(d, band, boost_specs(boost, switch_rows), 12.0, n["tb"], n["bb"], 11.5)
    return d


# top region: DAC switches of both sampling caps either side of a middle band; the vcm boost circuit in its
# own column left of them
CENTRE = ["bsp", "dneg", "dposb", "gv", "vrefp", "vcm", "vss", "vdd", "vrefn", "dnegb", "dpos", "bsn"]
VCM_BOOST = ["pv", "xv", "gv", "bbv", "tbv", "dmid", "dmidb", "vcm", "vdd", "vss"]


def dac(layout, cell, bottom):
    """vrefp through PMOS, vrefn and vcm through NMOS to each sampling cap's bottom plate, the two vcm switches
    next to the band on one gate strap gv."""
    width = len(CENTRE) * 0.6
    band = (snap(-width / 2), snap(-width / 2) + width)
    specs = [([("pmos", 2, ["vrefp", "bsp", "bsn"],
                split([pmos(3, 0.13, "vrefp", "bsp", "dposb", -1)], [pmos(3, 0.13, "vrefp", "bsn", "dnegb", 1)], band))],
              [("nmos", 2, ["vrefn", "vcm"],
                split([nmos(2, 0.13, "vrefn", "bsp", "dneg", -1), nmos(4, 0.13, "vcm", "bsp", "gv", -2)],
                      [nmos(4, 0.13, "vcm", "bsn", "gv", -2), nmos(2, 0.13, "vrefn", "bsn", "dpos", -3)], band),
                ["bsp", "bsn"])], "vdd")]
    top = snap(bottom + height(layout, CENTRE, specs, 0.0))
    d = Side(layout, cell, 0.0)
    d.band(CENTRE, band[0])
    d.low = blocks(d, specs, 0.0, top)
    d.top = top
    return d


def vcm_boost(layout, cell, right, bottom):
    """The vcm switches' boost circuit, its band's right edge at x = right, the lowest shape on bottom."""
    n = {"g": "gv", "p": "pv", "x": "xv", "tb": "tbv", "bb": "bbv", "out": "vcm", "on": "dmid", "off": "dmidb"}
    scratch = Side(layout, layout.create_cell("scratch"))
    low = column(scratch, VCM_BOOST, boost_specs(n), 0.0, "tbv", "bbv", 12.9, beside=True)
    layout.delete_cell(scratch.cell.cell_index())
    d = Side(layout, cell, right)
    d.low = column(d, VCM_BOOST, boost_specs(n), snap(bottom - low), "tbv", "bbv", 12.9, beside=True)
    return d


def top_plate_switches(layout, cell, top):
    """Top plates to vcmi and to each other while q1e, half-size dummies on q1eb at the row's ends. The row
    is symmetric with xp and xn swapped: sources and drains go up to straps with vcmi between xn and xp, the
    gate straps lie below, so no clock strap runs beside either top plate."""
    d = Side(layout, cell, 0.0)
    d.tracks = {"xn": -1.85, "xp": 1.85, "vcmi": 0.0, "q1e": 0.0, "q1eb": 0.6, "vss": -0.6}
    d.reach = {net: [None, None] for net in d.tracks}
    # the differential switch in two halves, each end with five strips
    units = split([nmos(1, 0.13, "xn", "xn", "q1eb", -2), nmos(2, 0.13, "vcmi", "xn", "q1e", -1),
                   nmos(4, 0.13, "xn", "xp", "q1e", -1)],
                  [nmos(4, 0.13, "xp", "xn", "q1e", -1), nmos(2, 0.13, "vcmi", "xp", "q1e", -1),
                   nmos(1, 0.13, "xp", "xp", "q1eb", -2)], (-0.3, 0.3), gap=0.3)
    block = Block(d, [], [("nmos", 2, [], units, ["vcmi", "xn", "xp"])], 0, top, "vdd", "vss", strap=0.5)
    block.x0 = min(row.extent()[0] for row in block.lower)
    block.draw()
    # a vcmi strap above xp, as xn has one below it, so both top plates see the same neighbours
    row = block.lower[0]
    low = row.sd_straps()["xp"][0] + 0.6
    ends = [(x, x + unit.width) for x, unit in row.units if "vcmi" in (unit.source, unit.drain)]
    d.box(M2, min(ends)[0], low, max(ends)[1], low + 0.36)
    d.via2("vcmi", low, low + 0.36)
    d.low, d.meet = block.bottom, snap(top + 0.4)  # meet: where the top-plate tracks come down
    for net in ("xp", "xn"):
        d.drop(net, d.meet + 0.15)
    return d


def unit_cap(d, column, row):
    x, y = COLUMNS[column], ROWS[row]
    d.pcell("cmim", {"w": f"{UNIT:g}u", "l": f"{UNIT:g}u"}, x, y)
    return x, y


def array(top, left, right, centre, switches):
    """Four units and a ring of twelve dummies. The top plates leave on Metal4 tracks down the middle channel,
    crossing once at the centre; the bottom plates leave on Metal4 under the dummies, the feedback caps'
    sideways to their switches and the sampling caps' up to the DAC switches."""
    mid = {row: snap(ROWS[row] + UNIT / 2) for row in range(4)}
    for (column, row), (top_net, bottom_net) in ACTIVE.items():
        x, y = unit_cap(top, column, row)
        inward = 1 if column == 1 else -1
        edge = x + UNIT if inward > 0 else x
        ym = mid[row]
        # top plate: TopMetal1 tab, TopVia1 to a Metal5 island, Via4 to the track
        top.box(TM1, edge - inward * 1.0, ym - 1.0, edge + inward * 1.8, ym + 1.0)
        xt = snap(edge + inward * TOP_TRACK)
        top.box(M5, xt - 0.31, ym - 0.4, xt + 0.31, ym + 0.4)
        top.box(TV1, xt - 0.21, ym - 0.21, xt + 0.21, ym + 0.21)
        top.box(V4, xt - 0.095, ym - 0.095, xt + 0.095, ym + 0.095)
        if row == 1:
            # feedback cap: Via4 along the outer margin, Metal4 out under the dummy to the side's band
            outer = x - PLATE / 2 if inward > 0 else x + UNIT + PLATE / 2
            top.box(M4, outer - 0.2, ym - 1.1, outer + 0.2, ym + 1.1)
            top.cuts(V4, outer - 0.095, ym - 1.0, outer + 0.095, ym + 1.0)
            band = left if inward > 0 else right
            band.jumper(bottom_net, band.local(outer), ym, cut=False)
        else:
            # sampling cap: Via4 along the upper margin, Metal4 up under the dummy to the DAC switches
            xm, upper = snap(x + UNIT / 2), y + UNIT + PLATE / 2
            top.box(M4, xm - 1.1, upper - 0.2, xm + 1.1, upper + 0.2)
            top.cuts(V4, xm - 1.0, upper - 0.095, xm + 1.0, upper + 0.095)
            below, above = BUS_Y - 0.8, RISE
            top.box(M4, xm - 0.2, upper - 0.2, xm + 0.2, below + 0.2)
            top.box(V3, xm - 0.095, below - 0.095, xm + 0.095, below + 0.095)
            top.box(M3, xm - 0.2, below - 0.2, xm + 0.2, above + 0.2)
            top.box(V3, xm - 0.095, above - 0.095, xm + 0.095, above + 0.095)
            top.box(M4, xm - 0.2, above - 0.2, xm + 0.2, above + 0.2)
            centre.jumper(bottom_net, xm, above, cut=False)

    # top-plate tracks: xp from the upper left to the lower right, xn from the upper right to the lower left
    xl, xr = snap(COLUMNS[1] + UNIT + TOP_TRACK), snap(COLUMNS[2] - TOP_TRACK)
    upper = ROWS[2] + UNIT
    meet = switches.meet
    top.box(M4, xl - 0.2, -0.2, xl + 0.2, upper)  # xp
    top.box(M4, xl - 0.2, -0.2, xr + 0.2, 0.2)
    top.box(M4, xr - 0.2, meet, xr + 0.2, 0.2)
    top.box(M4, xr - 0.2, 0.5, xr + 0.2, upper)  # xn
    top.box(V3, xr - 0.095, 0.55, xr + 0.095, 0.74)
    top.box(M3, xr - 0.2, -0.2, xr + 0.2, 0.8)
    top.box(M3, xl - 0.2, -0.2, xr + 0.2, 0.2)
    top.box(M3, xl - 0.2, -0.8, xl + 0.2, 0.2)
    top.box(V3, xl - 0.095, -0.74, xl + 0.095, -0.55)
    top.box(M4, xl - 0.2, meet, xl + 0.2, -0.5)

    # dummies: both plates on vss, a tab on the outer side ties the top plate down to the bottom one
    ring = [(0, r) for r in range(4)] + [(3, r) for r in range(4)] + [(1, 3), (2, 3), (1, 0), (2, 0)]
    for column, row in ring:
        x, y = unit_cap(top, column, row)
        if column in (0, 3):
            out = -1 if column == 0 else 1
            edge = x if out < 0 else x + UNIT
            ym = mid[row]
            top.box(M5, edge, ym - 1.0, edge + out * 2.2, ym + 1.0)
            top.box(TM1, edge - out * 1.0, ym - 1.0, edge + out * 2.2, ym + 1.0)
            top.box(TV1, edge + out * 1.5 - 0.21, ym - 0.21, edge + out * 1.5 + 0.21, ym + 0.21)
        else:
            out = 1 if row == 3 else -1
            edge = y + UNIT if out > 0 else y
            xm = snap(x + UNIT / 2)
            top.box(M5, xm - 1.0, edge, xm + 1.0, edge + out * 2.2)
            top.box(TM1, xm - 1.0, edge - out * 1.0, xm + 1.0, edge + out * 2.2)
            top.box(TV1, xm - 0.21, edge + out * 1.5 - 0.21, xm + 0.21, edge + out * 1.5 + 0.21)
    # Metal5 bridges join the ring, open only where the top-plate tracks leave at the bottom
    for column in (0, 3):
        for row in range(3):
            xm = snap(COLUMNS[column] + UNIT / 2)
            top.box(M5, xm - 1.0, ROWS[row] + UNIT, xm + 1.0, ROWS[row + 1])
    for row, pairs in ((3, ((0, 1), (1, 2), (2, 3))), (0, ((0, 1), (2, 3)))):
        for a, b in pairs:
            top.box(M5, COLUMNS[a] + UNIT, mid[row] - 1.0, COLUMNS[b], mid[row] + 1.0)
    # the ring to vss at both sides, through the outer tabs of the corner dummies
    for band, column in ((left, 0), (right, 3)):
        for row in (0, 3):
            xv = COLUMNS[column] - 0.9 if column == 0 else COLUMNS[column] + UNIT + 0.9
            yv = snap(mid[row] + 0.6)
            top.box(V4, xv - 0.095, yv - 0.095, xv + 0.095, yv + 0.095)
            band.jumper("vss", band.local(xv), yv, cut=False)


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("shira_sc")
    top = Side(layout, cell)
    left = side(layout, cell, False, {"bf": "bfn", "out": "outn", "g": "gfn", "p": "pfn", "x": "xfn", "tb": "tbfn",
                                      "bb": "bbfn"})
    right = side(layout, cell, True, {"bf": "bfp", "out": "outp", "g": "gfp", "p": "pfp", "x": "xfp", "tb": "tbfp",
                                      "bb": "bbfp"})
    centre = dac(layout, cell, RISE + 1.0)
    boost = vcm_boost(layout, cell, snap(COLUMNS[1] + UNIT / 2 - 1.0), RISE + 1.0)
    # gv from the boost circuit to the vcm switches, above the DAC rows
    boost.jumper("gv", boost.local(centre.gx(centre.tracks["gv"])), snap(centre.top + 1.0))
    centre.touch("gv", snap(centre.top + 1.0) - 0.15)
    centre.touch("gv", snap(centre.top + 1.0) + 0.15)
    switches = top_plate_switches(layout, cell, snap(ROWS[0] - 3.5))
    array(top, left, right, centre, switches)

    # bus between the array and the top region
    bus_y = {net: snap(BUS_Y + k * BUS_PITCH) for k, net in enumerate(BUS)}
    for net, y in bus_y.items():
        ends = []
        for band in (left, right, centre, boost):
            if net in band.tracks:
                band.drop(net, y)
                ends.append(band.gx(band.tracks[net]))
        top.box(M4, min(ends) - 0.2, y - 0.2, max(ends) + 0.2, y + 0.2)

    # vss below: the sides and the top-plate switches
    y = snap(min(left.low, switches.low) - 1.5)
    ends = []
    for band in (left, right, switches):
        band.drop("vss", y)
        ends.append(band.gx(band.tracks["vss"]))
    top.box(M4, min(ends) - 0.2, y - 0.2, max(ends) + 0.2, y + 0.2)

    # each port and inner net labelled once, on the first band that holds it
    named = set()
    for band in (left, right, centre, boost, switches):
        own = [net for net in PORTS + INNER if net in band.tracks and net not in named]
        band.finish(labels=own)
        named.update(own)
    write(layout, [top])


if __name__ == "__main__":
    main()
