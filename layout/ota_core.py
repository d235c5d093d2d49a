import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import BOOST_PITCH, JUMP, PITCH, Block, Drawing, cap, db, nmos, pmos, snap, write  # noqa: E402

# BOOSTERS
BOOST_PORTS = ["in", "ref", "out", "vbp", "vbpb", "vbn", "vbnb", "vdd", "vss"]
# inner nodes next to the devices (their straps are shortest: they set the boost loop's phase margin),
# then the ports, with output and input apart and a supply between (their coupling bypasses the booster)
BOOST_BAND = ["f1", "f2", "d2", "m1", "m2", "t", "out", "vdd", "in", "vss", "ref", "vbp", "vbpb", "vbn", "vbnb"]
BOOST_PINS = ["out", "vbpb", "vbn", "vdd", "in", "vss", "vbnb", "ref", "vbp"]  # jumper order, top down


def booster(layout, name, pins_low):
    """shira_boost_n (PMOS input) or shira_boost_p (NMOS input); input pairs ABBA, cap on the left, band on the right.
    The ports' jumper points lie near the bottom (pins_low) or near the top."""
    d = Drawing(layout, name)
    if name.endswith("_n"):
        upper = [("pmos", 16, ["vdd", "t"], [pmos(2, 0.3, "vdd", "t", "vbp", 1)]),
                 ("pmos", 12, ["t", "f1", "f2"],
                  [pmos(1, 0.2, "t", "f1", "in", 1), pmos(1, 0.2, "t", "f2", "ref", -1),
                   pmos(1, 0.2, "t", "f2", "ref", -1), pmos(1, 0.2, "t", "f1", "in", 1)]),
                 ("pmos", 8, ["vdd", "m1", "m2", "out", "d2"],
                  [pmos(1, 0.3, "vdd", "m1", "d2", -1), pmos(1, 0.2, "m1", "out", "vbpb", 1),
                   pmos(1, 0.2, "m2", "d2", "vbpb", 1), pmos(1, 0.3, "vdd", "m2", "d2", -1)])]
        lower = [("nmos", 6, ["f1", "f2", "out", "d2"],
                  [nmos(1, 0.5, "f1", "out", "vbnb", 1), nmos(1, 0.5, "f2", "d2", "vbnb", 1)]),
                 ("nmos", 10, ["vss", "f1", "f2"],
                  [nmos(1, 1, "vss", "f1", "vbn", -1), nmos(1, 1, "vss", "f2", "vbn", -1),
                   nmos(1, 1, "vss", "f2", "vbn", -1), nmos(1, 1, "vss", "f1", "vbn", -1)])]
        plate = "vss"
    else:
        upper = [("pmos", 9, ["vdd", "f1", "f2"],
                  [pmos(1, 0.3, "vdd", "f1", "vbp", 1), pmos(1, 0.3, "vdd", "f2", "vbp", 1),
                   pmos(1, 0.3, "vdd", "f1", "vbp", 1), pmos(1, 0.3, "vdd", "f2", "vbp", 1),
                   pmos(1, 0.3, "vdd", "f1", "vbp", 1), pmos(1, 0.3, "vdd", "f2", "vbp", 1)]),
                 ("pmos", 8, ["f1", "f2", "out", "d2"],
                  [pmos(1, 0.2, "f1", "out", "vbpb", -1), pmos(1, 0.2, "f2", "d2", "vbpb", -1)])]
        lower = [("nmos", 8, ["t", "f1", "f2"],
                  [nmos(1, 0.5, "t", "f1", "in", 1), nmos(1, 0.5, "t", "f2", "ref", -1),
                   nmos(1, 0.5, "t", "f2", "ref", -1), nmos(1, 0.5, "t", "f1", "in", 1)]),
                 ("nmos", 6, ["m1", "m2", "out", "d2"],
                  [nmos(1, 0.5, "m1", "out", "vbnb", 1), nmos(1, 0.5, "m2", "d2", "vbnb", 1)]),
                 ("nmos", 2.4, ["vss", "m1", "m2"],
                  [nmos(1, 0.3, "vss", "m1", "d2", 1), nmos(1, 0.3, "vss", "m2", "d2", 1)]),
                 ("nmos", 19, ["vss", "t"], [nmos(1, 1, "vss", "t", "vbn", 1)])]
        plate = "vdd"
    block = Block(d, upper, lower, 8.0, 0.0, "vdd", "vss", strap=0.5)  # tens of uA: one via a strip will do
    d.band(BOOST_BAND, snap(block.right + 1.0), pitch=BOOST_PITCH)
    block.draw()
    # output compensation cap (60 fF cmim, 6.3 um square), beside the devices
    size = 6.3
    for net, x, yy in cap(d, 0.6, snap(block.bottom + 0.5), 1, "out", plate, size):
        d.jumper(net, x, yy, cut=False)
    # jumper points of the ports for the level above, clear of the cap's M4
    span = (len(BOOST_PINS) - 1) * JUMP
    d.pins, d.pin_centre = {}, snap(block.bottom + 6.0 + span if pins_low else block.top - 2.0 - span)
    for n, port in enumerate(BOOST_PINS):
        d.pins[port] = snap(d.pin_centre + (len(BOOST_PINS) - 1 - 2 * n) * JUMP)
        d.touch(port, d.pins[port] - 0.15)
        d.touch(port, d.pins[port] + 0.15)
    d.finish(labels=BOOST_PORTS)
    return d


# OTA
OTA_PORTS = ["xp", "xn", "outp", "outn", "cmfb", "vbcm", "vbp", "vbpb", "vbn", "vbnb", "vrefp", "vrefn", "vdd", "vss"]
PROBED = ["fnp", "fnn", "fpp", "fpn", "gnp", "gnn", "gpp", "gpn"]
# The inputs sit at the far end of the band from the outputs, behind quiet tracks: any coupling from an
# output to one input alone is positive feedback and upsets the loop bench's reading of beta.
OTA_BAND = ["vdd", "vbp", "vrefp", "vbpb", "fpp", "fpn", "gpp", "gpn", "outp", "outn", "gnp", "gnn",
            "fnp", "fnn", "vbcm", "cmfb", "vbnb", "vbn", "vrefn", "vss", "tl", "xp", "xn"]
SIDE_GAP = 1.0  # between the band and the first unit on either side


def sides(left, right, band):
    """Place units right-aligned to the left of the band and left-aligned to its right, 0.6 um apart."""
    placed, x = [], band[0] - SIDE_GAP
    for unit in reversed(left):
        x -= unit.width
        placed.append((snap(x), unit))
        x -= 0.6
    x = band[1] + SIDE_GAP
    for unit in right:
        placed.append((snap(x), unit))
        x += unit.width + 0.6
    return placed


def ota(layout, boost_n, boost_p):
    d = Drawing(layout, "shira_ota")
    width = len(OTA_BAND) * PITCH
    band = (snap(-width / 2), snap(-width / 2) + width)
    d.band(OTA_BAND, band[0])

    # input pair units (50 um each) ABBA / BAAB with dummies at the row ends
    def pair(net_a):
        return pmos(5, 0.2, "tl", "fnp", "xp", 1) if net_a else pmos(5, 0.2, "tl", "fnn", "xn", -1)

    dummy = pmos(2, 0.2, "tl", "tl", "tl", 2)
    mp1a, mp1b = pmos(5, 0.3, "vdd", "fpp", "vbp", 1), pmos(5, 0.3, "vdd", "fpn", "vbp", 1)
    mnaa, mnab = nmos(15, 1, "vss", "fnp", "vbcm", -1), nmos(15, 1, "vss", "fnn", "vbcm", -1)
    mnca, mncb = nmos(3, 0.5, "vss", "fnp", "cmfb", -1), nmos(3, 0.5, "vss", "fnn", "cmfb", -1)
    upper = [("pmos", 10, ["vdd", "tl"], sides([pmos(21, 0.3, "vdd", "tl", "vbp", -1)], [pmos(21, 0.3, "vdd", "tl", "vbp", -1)], band)),
             ("pmos", 10, ["vdd", "fpp", "fpn"], sides([mp1a, mp1b, mp1a, mp1b, mp1a], [mp1b, mp1a, mp1b, mp1a, mp1b], band)),
             ("pmos", 10, ["fpp", "fpn", "outp", "outn"],
              sides([pmos(14, 0.2, "fpp", "outp", "gpp", 1)], [pmos(14, 0.2, "fpn", "outn", "gpn", -1)], band))]
    pair_rows = [("pmos", 10, ["tl", "fnp", "fnn"], sides([dummy, pair(True), pair(False)], [pair(False), pair(True), dummy], band)),
                 ("pmos", 10, ["tl", "fnp", "fnn"], sides([dummy, pair(False), pair(True)], [pair(True), pair(False), dummy], band))]
    cascodes = [("nmos", 10, ["fnp", "fnn", "outp", "outn"],
                 sides([nmos(12, 0.3, "fnp", "outp", "gnp", 1)], [nmos(12, 0.3, "fnn", "outn", "gnn", -1)], band))]
    sinks = [("nmos", 10, ["vss", "fnp", "fnn"], sides([mnaa], [mnab], band)),
             ("nmos", 10, ["vss", "fnp", "fnn"], sides([mnab], [mnaa], band)),
             ("nmos", 10, ["vss", "fnp", "fnn"], sides([mnaa], [mnab], band)),
             ("nmos", 10, ["vss", "fnp", "fnn"], sides([mnab], [mnaa], band)),
             ("nmos", 10, ["vss", "fnp", "fnn"], sides([mnca, mncb], [mncb, mnca], band))]

    top = Block(d, upper, [], 0, 0.0, "vdd", "vss")
    middle = Block(d, pair_rows, cascodes, 0, top.well_bottom - 2.0, "tl", "vss")
    bottom = Block(d, [], sinks, 0, middle.bottom - 0.6, "vdd", "vss")
    for block in (top, middle, bottom):
        block.x0 = min(row.extent()[0] for row in block.upper + block.lower)
        block.draw()
    left = min(block.x0 for block in (top, middle, bottom))
    right = max(block.right for block in (top, middle, bottom))

    # boosters beside their cascodes (ports level with the cascode row), bands facing the core, the right
    # ones mirrored; each clears the rows and ties beside it
    spans = [(*row.extent(), row.bottom(), row.top()) for block in (top, middle, bottom) for row in block.upper + block.lower]
    for block in (top, middle, bottom):
        ties = block.ties + [block.bottom] + ([block.ptie] if block.ptie else []) if block.upper else [block.bottom]
        spans += [(block.x0, block.right, y, y + 1.0) for y in ties]
    places = []
    for booster_drawing, row, nets in ((boost_p, top.upper[2], ("fpp", "gpp", "fpn", "gpn", "vrefp")),
                                       (boost_n, middle.lower[0], ("fnp", "gnp", "fnn", "gnn", "vrefn"))):
        box = booster_drawing.cell.bbox().to_dtype(layout.dbu)
        places.append([booster_drawing, box, row.y + row.finger / 2 - booster_drawing.pin_centre, nets])
    (_, box_p, shift_p, _), (_, box_n, shift_n, _) = places
    overlap = (box_n.top + shift_n) - (box_p.bottom + shift_p) + 2.0
    if overlap > 0:
        places[0][2] += overlap / 2
        places[1][2] -= overlap / 2
    for booster_drawing, box, shift, (f_left, g_left, f_right, g_right, ref) in places:
        y = snap(shift)
        beside = [span for span in spans if span[2] < y + box.top + 1.0 and span[3] > y + box.bottom - 1.0]
        x_left = snap(min(span[0] for span in beside) - 1.5 - box.right)
        x_right = snap(max(span[1] for span in beside) + 1.5 + box.right)
        d.place(booster_drawing.cell, x_left, y)
        d.place(booster_drawing.cell, x_right, y, mirror=True)
        for port, pin_y in booster_drawing.pins.items():
            local = booster_drawing.tracks[port]
            for x, net in ((x_left + local, {"in": f_left, "out": g_left}.get(port)),
                           (x_right - local, {"in": f_right, "out": g_right}.get(port))):
                net = net or {"ref": ref}.get(port, port)
                d.jumper(net, x, y + pin_y)
    d.finish(labels=OTA_PORTS + PROBED)
    return d


# CMFB
CMFB_PORTS = ["outp", "outn", "cmfb", "vcm", "vbcm", "q1", "q1b", "q2", "q2b", "vdd", "vss"]
CMFB_BAND = ["vdd", "q1b", "q2b", "vbcm", "vcm", "ap", "bp", "outp", "cmfb", "outn", "bn", "an", "q2", "q1", "vss"]


def cmfb(layout):
    """shira_cmfb: transmission-gate switches in two mirrored rows, the four 100 fF caps in a row above."""
    d = Drawing(layout, "shira_cmfb")
    width = len(CMFB_BAND) * PITCH
    band = (snap(-width / 2), snap(-width / 2) + width)
    d.band(CMFB_BAND, band[0])
    # (drain, source, clock) of each switch, left half outside in; the right half mirrors it
    left = [("ap", "vbcm", 1), ("bp", "vcm", 1), ("ap", "cmfb", 2), ("bp", "outp", 2)]
    right = [("an", "vbcm", 1), ("bn", "vcm", 1), ("an", "cmfb", 2), ("bn", "outn", 2)]
    up = ["vbcm", "vcm", "cmfb", "outp", "outn", "ap", "bp", "an", "bn"]

    def switches(kind, clocks):
        make = pmos if kind == "pmos" else nmos
        return sides([make(1, 0.13, s, dr, clocks[k], -k) for dr, s, k in left],
                     [make(1, 0.13, dr, s, clocks[k], -k) for dr, s, k in reversed(right)], band)

    upper = [("pmos", 2, [], switches("pmos", {1: "q1b", 2: "q2b"}), up)]
    lower = [("nmos", 1, [], switches("nmos", {1: "q1", 2: "q2"}), up)]
    caps_bottom = 0.0
    block = Block(d, upper, lower, 0, caps_bottom - 2.0, "vdd", "vss")
    block.x0 = min(row.extent()[0] for row in block.upper + block.lower)
    block.draw()
    # caps: sense caps outside, refresh caps inside, top plates (cmfb, ap, an) led to the band
    size, pitch = 8.15, 13.6
    y = caps_bottom + 0.6
    order = [("cmfb", "outp", -2, 1), ("ap", "bp", -1, 1), ("an", "bn", 1, -1), ("cmfb", "outn", 2, -1)]
    for k, (top_net, bottom_net, slot, side) in enumerate(order):
        x = snap(band[0] - 1.0 - 13.0 + (slot + 1) * pitch) if slot < 0 else snap(band[1] + 1.0 + 13.0 - size + (slot - 1) * pitch)
        lane = abs(slot) - 1
        stubs = cap(d, x, y, side, top_net, bottom_net, size, middle=snap(y + 1.6 + 2 * lane * JUMP),
                    low=snap(y + 2.4 + 2 * lane * JUMP))
        for net, sx, sy in stubs:
            d.jumper(net, sx, sy, cut=False)
    d.finish(labels=CMFB_PORTS)
    return d


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    boost_n, boost_p = booster(layout, "shira_boost_n", False), booster(layout, "shira_boost_p", True)
    core = ota(layout, boost_n, boost_p)
    feedback = cmfb(layout)
    write(layout, (boost_n, boost_p, core, feedback))


if __name__ == "__main__":
    main()
