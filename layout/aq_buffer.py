# ------------------------------------------------------------------------------
# aq_buffer.py    drawn IF emitter-follower pair
# ------------------------------------------------------------------------------
# Placement (um, origin at the centre of the follower row, inputs at the top):
#
#   part                where                       reason
#   followers           xqp1 xqn1 xqn2 xqp2 at y 0  p and n share one centroid
#   xrc                 centred between followers   each end of its collector
#                       and tails                   strip feeds one p and one n
#                                                   follower, mirrored
#   vdd, out_p, out_n   tracks below xrc            outputs on to the tails
#   xrkp, xrkn          above their tails           kt end on the tail's strip
#   xqtp, xqtn          p left, n right at y -21.4  mirror images about x = 0
#   xrtp, xrtn, vss     below the tails             te end under the tail
#
# Two tails of Nx=5 cannot be split into a common centroid, so they only mirror
# each other. The followers are flipped (bases up to the input buses,
# collectors down to the col bus); the tails are upright (collectors up to
# their resistors). Followers and tails are the kit's npn13G2 PCell with Nx;
# layout/shapes.py keeps its "npn13G2" and "E" texts, since the DRC deck finds
# the device by them.

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from shapes import METALS, PAD, STUB, VIA, Frame, pcells, write  # noqa: E402

PCELL_GDS = "build/gds/aq_buffer_pcells.gds"
OUTPUT = "build/gds/aq_buffer.gds"

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

EMITTER_PITCH = 1.85               # kit PCell, between emitter stripes
FOLLOWER_PITCH = 12.25             # Nx=4 cells abutted
TAIL_PITCH = 14.10                 # Nx=5 cells abutted
FOLLOWERS = [("p", -1.5), ("n", -0.5), ("n", 0.5), ("p", 1.5)]   # xqp1 xqn1 xqn2 xqp2

Y_IN = {"n": 2.30, "p": 5.00}     # input buses above the flipped followers
Y_COL = -2.40                      # col bus below them
Y_XRC = -8.61                      # xrc body from y to y + 3.2
Y_VDD = Y_XRC - 0.28
Y_OUT = {"p": -11.0, "n": -13.0}
Y_XRK = -16.00                     # xrk body from y to y + 0.89
Y_TAIL = -21.40
Y_TAIL_BASE = Y_TAIL - 2.40
Y_XRT = -27.23
Y_VSS = Y_XRT - 0.28

COL_TAP_X = 9.50                   # xrc collector strip, both ends
LINK_X = 9.00                      # output track to xrk, |x|

WIDE = 1.00                        # supply, collector and output wires
NARROW = 0.30                      # input and vb_tail buses
VIA_PITCH = 0.48

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------


def joint(frame, x, y, low, high, columns=2, rows=1, pitch=VIA_PITCH):
    half_x = (columns - 1) * pitch / 2 + PAD / 2
    half_y = (rows - 1) * pitch / 2 + PAD / 2
    levels = METALS[METALS.index(low):METALS.index(high) + 1]
    for metal in levels:
        frame.rect(metal, x - half_x, y - half_y, x + half_x, y + half_y)
    for level in range(METALS.index(low), METALS.index(high)):
        for column in range(columns):
            for row in range(rows):
                vx = x - (columns - 1) * pitch / 2 + column * pitch
                vy = y - (rows - 1) * pitch / 2 + row * pitch
                frame.rect(f"v{level + 1}", vx - VIA / 2, vy - VIA / 2, vx + VIA / 2, vy + VIA / 2)


def stubs(frame, x_list, y_from, y_to):
    for x in x_list:
        frame.wire("m1", x, y_from, x, y_to, width=STUB)
        joint(frame, x, y_to, "m1", "m3", columns=1)


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

def build():
    cells = pcells(PCELL_GDS)
    top = gdstk.Cell("aq_buffer")
    frame = Frame(top)

    # followers, flipped: bases at +1.14, collectors at -1.24
    centre = 1.5 * EMITTER_PITCH
    emitter_x = {"p": [], "n": []}
    base_x = {"p": [], "n": []}
    collector_x = []
    for side, slot in FOLLOWERS:
        x = slot * FOLLOWER_PITCH
        frame.place(cells["npn_x4"], x - centre, 0.0, reflect=True)
        stubs(frame, [x - 0.925, x + 0.925], 1.14, Y_IN[side])
        base_x[side] += [x - 0.925, x + 0.925]
        collector = [x - 2.775, x, x + 2.775]
        stubs(frame, collector, -1.24, Y_COL)
        collector_x += collector
        for offset in (-EMITTER_PITCH, 0.0, EMITTER_PITCH):
            joint(frame, x + offset, 0.0, "m2", "m4", rows=2)
        frame.rect("m3", x - EMITTER_PITCH - 0.44, -0.44, x + EMITTER_PITCH + 0.44, 0.44)
        frame.rect("m4", x - EMITTER_PITCH - 0.44, -0.44, x + EMITTER_PITCH + 0.44, 0.44)
        frame.wire("m4", x, 0.0, x, Y_OUT[side], width=WIDE)
        joint(frame, x, Y_OUT[side], "m3", "m4", rows=2)
        emitter_x[side].append(x)

    # input and collector buses; in_n runs as far as in_p to balance the pair
    span = max(base_x["p"])
    for side in "pn":
        frame.wire("m3", -span, Y_IN[side], span, Y_IN[side], width=NARROW)
        frame.label("m3", f"in_{side}", 0.0, Y_IN[side])
    frame.wire("m3", min(collector_x), Y_COL, max(collector_x), Y_COL, width=WIDE)
    frame.label("m3", "col", 0.0, Y_COL)

    # shared collector resistor: col strip up to the bus at both ends, vdd strip to its track
    frame.place(cells["rppd_col"], -10.0, Y_XRC)
    for x in (-COL_TAP_X, COL_TAP_X):
        joint(frame, x, Y_XRC + 3.48, "m1", "m3")
        frame.wire("m3", x, Y_XRC + 3.48, x, Y_COL, width=WIDE)
    for x in (-8.0, -4.0, 0.0, 4.0, 8.0):
        joint(frame, x, Y_VDD, "m1", "m3")
    frame.wire("m3", -10.0, Y_VDD, 10.0, Y_VDD, width=WIDE)
    frame.label("m3", "vdd", 0.0, Y_VDD)

    # output tracks, both as long as out_p, each down to its xrk
    span = max(emitter_x["p"])
    for side, sign in (("p", -1), ("n", 1)):
        frame.wire("m3", -span, Y_OUT[side], span, Y_OUT[side], width=WIDE)
        joint(frame, sign * LINK_X, Y_OUT[side], "m3", "m4", rows=2)
        frame.wire("m4", sign * LINK_X, Y_OUT[side], sign * LINK_X, Y_XRK + 1.17, width=WIDE)
        joint(frame, sign * LINK_X, Y_XRK + 1.17, "m1", "m4", columns=3)
        frame.label("m3", f"out_{side}", 0.0, Y_OUT[side])

    # tails with their collector and emitter resistors
    tail_base_x = []
    tail_centre = 2.0 * EMITTER_PITCH
    for side, sign in (("p", -1), ("n", 1)):
        x = sign * TAIL_PITCH / 2
        frame.place(cells["rppd_tail"], x - 5.0, Y_XRK)
        frame.place(cells["npn_x5"], x - tail_centre, Y_TAIL)
        frame.place(cells["rppd_tail"], x - 5.0, Y_XRT)

        # xrk lower strip onto the tail collector strip, both Metal1
        for offset in (-3.7, -1.85, 0.0, 1.85, 3.7):
            frame.wire("m1", x + offset, Y_XRK - 0.28, x + offset, Y_TAIL + 1.24, width=STUB)
        frame.label("m1", f"kt{side}", x, Y_TAIL + 2.6)

        # bases down to vb_tail
        base = [x + offset for offset in (-2.775, -0.925, 0.925, 2.775)]
        stubs(frame, base, Y_TAIL - 1.14, Y_TAIL_BASE)
        tail_base_x += base

        # emitter strip down to xrt on Metal2
        for offset in (-3.7, -1.85, 0.0, 1.85, 3.7):
            frame.wire("m2", x + offset, Y_TAIL, x + offset, Y_XRT + 1.17, width=0.4)
            joint(frame, x + offset, Y_XRT + 1.17, "m1", "m2", columns=1)
        frame.label("m2", f"te{side}", x, Y_TAIL - 3.3)

    frame.wire("m3", min(tail_base_x), Y_TAIL_BASE, max(tail_base_x), Y_TAIL_BASE, width=NARROW)
    frame.label("m3", "vb_tail", 0.0, Y_TAIL_BASE)

    # vss: both xrt strips and the substrate tap
    frame.rect("m1", -TAIL_PITCH / 2 - 4.98, Y_VSS - 0.15, TAIL_PITCH / 2 + 4.98, Y_VSS + 0.15)
    frame.place(cells["ptap"], -0.5, Y_VSS - 0.5)
    frame.label("m1", "vss", 0.0, Y_VSS)

    return top


if __name__ == "__main__":
    write(build(), OUTPUT)
