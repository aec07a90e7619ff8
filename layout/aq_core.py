# ------------------------------------------------------------------------------
# aq_core.py    drawn core of both quads, TIA pairs, ladders
# ------------------------------------------------------------------------------
# Placement (um, origin at the RF feed, I above and Q below):
#
#   part            where                     reason
#   TIA pair I      2 x 4 at y 22.0 .. 29.1   collector verticals rise from cluster e_ip
#   cluster e_ip    2 x 4, upper left         I on the falling diagonal
#   cluster e_qp    2 x 4, upper right        Q on the rising diagonal
#   cluster e_qn    2 x 4, lower left         mirror of e_ip across y = 0
#   cluster e_in    2 x 4, lower right        mirror of e_qp across y = 0
#   TIA pair Q      2 x 4 at y -22.0 .. -29.1 mirror of TIA pair I
#   ladders         beside each TIA pair      p side left, n side right
#
# Each cluster holds one emitter node: its two switches alternate ABAB over
# BABA, so they share one centroid, and the four clusters share the feed's.
# Collectors run in the channel between a cluster's rows, bases in the two
# outer channels; the TIA pairs turn this round, so that their bases (the
# quads' collectors) take the single middle channel. The nets that join a
# quad's two clusters cross on Metal3 tracks along y = 0, reached by Metal4
# verticals over the inner cells. The Q routing is the I routing mirrored
# across y = 0, which swaps b_p for b_n, except that the right-hand Q
# verticals sit 0.8 um further out to pass the I verticals there.

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from shapes import STUB, Frame, kit_cell, pcells, write  # noqa: E402

PCELL_GDS = "build/gds/aq_core_pcells.gds"
OUTPUT = "build/gds/aq_core.gds"

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

PX = 6.70                          # npn13G2 cell pitch, abutted
PY = 7.11
X0 = 5.35                          # inner cell centre, |x|
Y0 = 7.40                          # inner row centre, |y|
YT = 22.00                         # TIA inner row centre, |y|

# crossing tracks (|y|) and verticals (|x|) by role, Q mirrored; on the left
# c_n sits beside the emitter spine, 3.6 um from c_p and c_p 3.0 um from b_n;
# on the right the collector verticals are 2.4 um from b_n and from each other
TRACK = {"b_p": 3.55, "b_n": 2.55, "c_p": 1.5, "c_n": 0.5}
SLOT_LEFT = {
    "i": {"b_p": 8.95, "b_n": 7.35, "c_p": 4.35, "c_n": 0.75},
    "q": {"b_p": 8.95, "b_n": 7.35, "c_p": 4.35, "c_n": 0.75},
}
SLOT_RIGHT = {
    "i": {"b_p": 2.55, "b_n": 4.15, "c_p": 6.55, "c_n": 8.95},
    "q": {"b_p": 3.35, "b_n": 4.95, "c_p": 7.35, "c_n": 9.75},
}

PMOS_X = [32.0, 35.0, 40.5, 43.5]  # bit 0 .. 3, outward
NTAP_X = 37.75
RES_X = 48.0
RES_PITCH = 0.90
VDD_X = 46.0
GATE_Y = [5.0 - 0.8 * bit for bit in range(4)]

# ------------------------------------------------------------------------------
# Switch cluster
# ------------------------------------------------------------------------------
# Local frame: x outward from the block's centre line, y outward from the row
# nearest y = 0 (the inner row). Inner row upright, outer row flipped, so both
# collectors face the middle channel and both bases face outward.

C_STRIP = 1.14
B_STRIP = 1.13
STUB_X = 0.80      # stubs near the strip ends: the two nets of a column 1.6 um apart
STUB_IN = 0.16     # Metal1 minimum width for the middle-channel stubs: least area


class Bus:
    def __init__(self, frame, net, y):
        self.frame, self.net, self.y = frame, net, y
        self.stops = []

    @property
    def level(self):
        return self.frame.point(0, self.y)[1]

    def reach(self, x):
        self.stops.append((x - self.frame.dx) / self.frame.sx)

    def draw(self):
        self.frame.wire("m3", min(self.stops), self.y, max(self.stops), self.y)


def cluster(frame, npn, nets, emitter, middle="c", emitter_x=-3.95):
    pattern = [["A", "B", "A", "B"], ["B", "A", "B", "A"]]
    rows = [0.0, PY]
    terminal = 0 if middle == "c" else 1
    middle_bus = {"A": PY - 2.4, "B": 2.4}
    outer_bus = [{"A": -2.2, "B": -3.4}, {"B": PY + 2.2, "A": PY + 3.4}]
    buses = {}
    for side in "AB":
        inner_net, outer_net = nets[side][terminal], nets[side][1 - terminal]
        buses[("middle", side)] = Bus(frame, inner_net, middle_bus[side])
        for row in range(2):
            buses[(row, side)] = Bus(frame, outer_net, outer_bus[row][side])

    for row, y in enumerate(rows):
        flipped = (row == 1) == (middle == "c")
        for column in range(4):
            x = column * PX
            side = pattern[row][column]
            frame.place(npn, x, y, reflect=flipped)
            stub = x - STUB_X if side == "A" else x + STUB_X
            collector = y - C_STRIP if flipped else y + C_STRIP
            base = y + B_STRIP if flipped else y - B_STRIP
            inward, outward = (collector, base) if middle == "c" else (base, collector)

            frame.wire("m1", stub, inward, stub, middle_bus[side], width=STUB_IN)
            frame.stack(stub, middle_bus[side], "m1", "m3", across="m3", along="m1")
            frame.wire("m1", stub, outward, stub, outer_bus[row][side], width=STUB)
            frame.stack(stub, outer_bus[row][side], "m1", "m3", across="m3", along="m1")
            buses[("middle", side)].stops.append(stub)
            buses[(row, side)].stops.append(stub)

    # emitter comb
    for y in rows:
        frame.rect("m2", emitter_x, y - 0.77, 3 * PX + 0.925, y + 0.77)
    frame.rect("m2", emitter_x - 0.4, -0.77, emitter_x + 0.4, PY + 0.77)
    frame.label("m2", emitter, emitter_x, PY / 2)
    return list(buses.values())


def connect(top, x, buses, track=None):
    stops = [bus.level for bus in buses] + ([] if track is None else [track])
    frame = Frame(top)
    frame.wire("m4", x, min(stops), x, max(stops))
    for y in stops:
        frame.stack(x, y, "m3", "m4", across="m3", along="m4")
    for bus in buses:
        bus.reach(x)


# ------------------------------------------------------------------------------
# Gain ladder
# ------------------------------------------------------------------------------
# Local frame: x outward from the block, y outward from y = 0. Bit 3 sits next
# to the resistors so that every li line crosses only larger switches, whose
# sources are tapped higher up.

GROUPS = [(0, [0]), (1, [1, 2]), (2, [3, 4, 5, 6]), (3, list(range(7, 15)))]
WIDTHS = [2.0, 4.0, 8.0, 16.0]


def ladder(frame, cells, y_drain, lad, inner):
    yb = y_drain - 16.6

    # resistor array
    for unit in range(15):
        frame.place(cells["rppd_unit"], RES_X, yb + RES_PITCH * unit + 0.5, rotation=3)
    top = yb + RES_PITCH * 14 + 0.5
    frame.rect("psd", RES_X - 0.61, yb - 0.18, RES_X + 47.51, top + 0.18)
    frame.rect("salblk", RES_X, yb - 0.2, RES_X + 46.9, top + 0.2)
    frame.rect("extblk", RES_X - 0.61, yb - 0.2, RES_X + 47.51, top + 0.2)
    frame.rect("m1", RES_X + 47.03, yb + 0.02, RES_X + 47.33, top - 0.02)
    frame.label("m1", lad, RES_X + 47.18, yb + 7 * RES_PITCH + 0.25)

    # switches and well
    for bit, x in enumerate(PMOS_X):
        frame.place(cells[f"pmos_w{int(WIDTHS[bit])}"], x, yb)
    frame.rect("nwell", PMOS_X[0] - 0.62, yb - 1.0, PMOS_X[3] + 1.75, yb + 16.62)
    frame.rect("tgo", PMOS_X[0] - 0.62, yb - 1.0, PMOS_X[3] + 1.75, yb + 16.62)
    frame.place(cells["ntap"], NTAP_X, yb + 3.0)

    # li nets, resistor heads to sources
    for bit, units in GROUPS:
        y_low = yb + RES_PITCH * units[0] + 0.02
        y_high = yb + RES_PITCH * units[-1] + 0.48
        y = yb + RES_PITCH * (units[0] + units[-1]) / 2 + 0.25
        frame.rect("m1", RES_X - 0.43, y_low, RES_X - 0.13, y_high)
        frame.stack(RES_X - 0.28, y, "m1", "m2")
        frame.wire("m2", RES_X - 0.28, y, PMOS_X[bit] + 0.15, y)
        frame.stack(PMOS_X[bit] + 0.15, y, "m1", "m2")
        frame.label("m2", inner[bit], (RES_X + PMOS_X[bit]) / 2, y)

    # drains to the TIA output
    for bit, x in enumerate(PMOS_X):
        frame.rect("m1", x + 0.88, yb + WIDTHS[bit] - 0.1, x + 1.08, y_drain + 0.15)
    frame.rect("m1", PMOS_X[0] + 0.88, y_drain - 0.15, PMOS_X[3] + 1.08, y_drain + 0.15)
    frame.stack(PMOS_X[0] + 0.98, y_drain, "m1", "m3")

    # gates down to their Metal5 lines
    for bit, x in enumerate(PMOS_X):
        xg = x + 0.565
        frame.rect("poly", x + 0.34, yb - 0.75, x + 0.79, yb - 0.1)
        frame.rect("cont", xg - 0.08, yb - 0.63, xg + 0.08, yb - 0.47)
        frame.rect("m1", xg - 0.18, yb - 0.73, xg + 0.18, yb - 0.37)
        frame.wire("m1", xg, yb - 0.55, xg, GATE_Y[bit])
        frame.stack(xg, GATE_Y[bit], "m1", "m5")

    # well tie to the vdd spine
    frame.stack(NTAP_X + 0.5, yb + 3.5, "m1", "m5")
    frame.wire("m5", NTAP_X + 0.5, yb + 3.5, VDD_X, yb + 3.5, width=0.6)
    frame.wire("m5", VDD_X, 0.0, VDD_X, yb + 3.5, width=0.6)
    return [frame.point(x + 0.565, GATE_Y[bit]) for bit, x in enumerate(PMOS_X)]


# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------

def build():
    npn = kit_cell("npn13G2")
    cells = pcells(PCELL_GDS)

    top = gdstk.Cell("aq_core")
    buses = []

    # quads
    quads = [
        (-1, +1, {"A": ("c_ip", "b_ip"), "B": ("c_in", "b_in")}, "e_ip"),
        (+1, -1, {"A": ("c_ip", "b_in"), "B": ("c_in", "b_ip")}, "e_in"),
        (+1, +1, {"A": ("c_qp", "b_qp"), "B": ("c_qn", "b_qn")}, "e_qp"),
        (-1, -1, {"A": ("c_qp", "b_qn"), "B": ("c_qn", "b_qp")}, "e_qn"),
    ]
    for sx, sy, nets, emitter in quads:
        buses += cluster(Frame(top, sx, sy, sx * X0, sy * Y0), npn, nets, emitter)

    # TIA pairs
    tia = []
    for sy, channel in ((+1, "i"), (-1, "q")):
        nets = {"A": (f"t_{channel}p", f"c_{channel}p"), "B": (f"t_{channel}n", f"c_{channel}n")}
        frame = Frame(top, 1, sy, -1.5 * PX, sy * YT)
        tia += cluster(frame, npn, nets, f"tail_{channel}", middle="b", emitter_x=-4.05)
        for side, x in (("p", -1.5 * PX - 0.5), ("n", 1.5 * PX + 0.5)):
            connect(top, x, [bus for bus in tia if bus.net == f"t_{channel}{side}"])

    # crossing channel and verticals
    for channel, sy in (("i", +1), ("q", -1)):
        mirror = {"p": "p", "n": "n"} if channel == "i" else {"p": "n", "n": "p"}
        for kind in "bc":
            for polarity in "pn":
                net = f"{kind}_{channel}{polarity}"
                role = f"{kind}_{mirror[polarity] if kind == 'b' else polarity}"
                track = sy * TRACK[role]
                left = -SLOT_LEFT[channel][role]
                right = SLOT_RIGHT[channel][role]
                Frame(top).wire("m3", left, track, right, track)
                for x in (left, right):
                    upper = (x < 0) == (channel == "i")
                    own = [bus for bus in buses if bus.net == net and (bus.level > 0) == upper]
                    if kind == "c" and x < 0:
                        own += [bus for bus in tia if bus.net == net]
                    connect(top, x, own, track)
                Frame(top).label("m3", net, 0.0, track)

    # ladders
    gate_ends = {}
    for sy, channel in ((+1, "i"), (-1, "q")):
        outermost = {}
        for bus in tia:
            if bus.net[2] == channel and abs(bus.level) > abs(outermost.get(bus.net, bus).level) - 1e-6:
                outermost[bus.net] = bus
        for sx, side in ((-1, "p"), (+1, "n")):
            frame = Frame(top, sx, sy)
            t_bus = outermost[f"t_{channel}{side}"]
            y_drain = abs(t_bus.level)
            prefix = f"l{channel}_s{side}"
            gate_ends[(channel, side)] = ladder(
                frame, cells, y_drain, f"lad_{channel}{side}",
                [f"{prefix}{bit}" for bit in range(4)])
            t_bus.reach(sx * (PMOS_X[0] + 0.98))
            Frame(top).label("m3", f"t_{channel}{side}", sx * (PMOS_X[0] - 2.0), t_bus.level)
        for bit in range(4):
            (x0, y0), (x1, _) = gate_ends[(channel, "p")][bit], gate_ends[(channel, "n")][bit]
            Frame(top).wire("m5", x0, y0, x1, y0)
            Frame(top).label("m5", f"g{channel}{bit}", 0.0, y0)

    for bus in buses + tia:
        bus.draw()

    # supplies
    Frame(top).wire("m5", -VDD_X, 0.0, VDD_X, 0.0, width=0.6)
    Frame(top).label("m5", "vdd", VDD_X, 0.0)
    Frame(top).place(cells["ptap"], -0.5, -0.5)
    Frame(top).label("m1", "vss", 0.0, 0.0)

    return top


if __name__ == "__main__":
    write(build(), OUTPUT)
