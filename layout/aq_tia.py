# ------------------------------------------------------------------------------
# aq_tia.py    drawn TIA resistors and tail of one channel
# ------------------------------------------------------------------------------
# Placement (um, origin at the tail's lower left corner):
#
#   part             where                       reason
#   tail xqt, xrt    x 0 .. 12.9                 apart from the matched rows
#   bleeds           4 x 5 um, x 14.5 .. 38.5    tops on the vdd rail
#   loads            4 x 2 um, x 41.0 .. 53.0    tops on the vdd rail
#   Rf               4 x 1 um, x 40.5 .. 53.5    each under its own load
#
# Every matched pair is split into two halves placed A B B A (p, n, n, p),
# with a 1 um dummy at each row end tied to vdd, so that both halves of a
# side see the same neighbours and a linear gradient cancels. An Rf half sits
# in the column of its load half, so the two heads share one Metal1 block and
# out_p and out_n are only those blocks and a short strap. The p halves of a
# row are joined on a Metal1 strap below their heads, out of the way of the n
# bridge, except at the outputs, where the p strap runs on Metal2.

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from shapes import VIA, Frame, pcells, write  # noqa: E402

PCELL_GDS = "build/gds/aq_tia_pcells.gds"
OUTPUT = "build/gds/aq_tia.gds"

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

TOP = 10.00                        # top of every resistor body at the vdd rail
GAP = 0.40                         # poly space within a row
JOIN_GAP = 0.30                    # poly space between a load head and its Rf head

BLEED_X = 14.50
BLEED_W, BLEED_L = 5.00, 8.31
LOAD_X = 41.00
LOAD_W, LOAD_L = 2.00, 4.01
FEED_W, FEED_L = 1.00, 3.73
DUMMY_W = 1.00

NPN_X, NPN_Y = 3.35, 7.73          # npn13G2 Nx=4 origin (emitter centre of finger 1)
TAIL_W, TAIL_L = 10.00, 1.18
VDD_RAIL = 1.20                    # Metal2 rail width above the heads

HEAD_IN, HEAD_OUT = 0.13, 0.43     # head Metal1 from the body end
STRAP_DROP = 0.80                  # head Metal1 to p strap, see below
STRAP = 0.30
VIA_PITCH = 0.50

# The p strap runs 0.8 um below the n heads rather than at the 0.18 um
# Metal1 space, because the coupling between in_p and in_n was 1.65 fF at
# 0.25 um and is 0.49 fF at 0.8 um, and it loads both inputs.


def vias(frame, x0, x1, y, layer="v1"):
    """A row of cuts at height y between x0 and x1, centred."""
    count = max(1, int((x1 - x0 - 0.3) / VIA_PITCH) + 1)
    start = (x0 + x1) / 2 - (count - 1) * VIA_PITCH / 2
    for index in range(count):
        x = start + index * VIA_PITCH
        frame.rect(layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def heads(x, y, width, length):
    """(bottom, top) Metal1 boxes of an rppd head pair placed at (x, y)."""
    bottom = (x + 0.02, y - HEAD_OUT, x + width - 0.02, y - HEAD_IN)
    top = (x + 0.02, y + length + HEAD_IN, x + width - 0.02, y + length + HEAD_OUT)
    return bottom, top


def cover(frame, x0, x1, y, length):
    """Implant, salicide block and EXTBlock over a whole row of bodies."""
    frame.rect("psd", x0 - 0.18, y - 0.61, x1 + 0.18, y + length + 0.61)
    frame.rect("extblk", x0 - 0.18, y - 0.61, x1 + 0.18, y + length + 0.61)
    frame.rect("salblk", x0 - 0.20, y, x1 + 0.20, y + length)


# ------------------------------------------------------------------------------
# Matched rows
# ------------------------------------------------------------------------------

def row(frame, unit, dummy, x, y, width, length, pitch, dummy_gap):
    """Place dummy, A B B A, dummy from x; return the unit x positions and dummy xs."""
    units = [x + DUMMY_W + dummy_gap + index * pitch for index in range(4)]
    dummies = [x, units[-1] + width + dummy_gap]
    for ux in units:
        frame.place(unit, ux, y)
    for dx in dummies:
        frame.place(dummy, dx, y)
    cover(frame, dummies[0], dummies[1] + DUMMY_W, y, length)
    return units, dummies


def p_strap(frame, units, width, y, net):
    """Join the two p halves below their bottom heads on Metal1."""
    y_strap = y - HEAD_OUT - STRAP_DROP - STRAP / 2
    x0 = units[0] + width - 0.52
    x1 = units[3] + 0.52
    for xl in (x0, x1):
        frame.rect("m1", xl - 0.25, y_strap - STRAP / 2, xl + 0.25, y - HEAD_IN)
    frame.wire("m1", x0, y_strap, x1, y_strap, width=STRAP)
    frame.label("m1", net, (x0 + x1) / 2 - 2.0, y_strap)


def n_bridge(frame, units, width, y, net):
    """Join the two inner n halves across their gap at the bottom heads."""
    x0, x1 = units[1] + width - 0.02, units[2] + 0.02
    frame.rect("m1", x0, y - HEAD_OUT, x1, y - HEAD_IN)
    frame.label("m1", net, (x0 + x1) / 2, y - (HEAD_IN + HEAD_OUT) / 2)


def tie_dummy(frame, boxes, x_strip):
    """Short a dummy's heads to a Metal1 strip that rises to the vdd rail."""
    for x0, y0, x1, y1 in boxes:
        frame.rect("m1", min(x0, x_strip - STRAP / 2), y0, max(x1, x_strip + STRAP / 2), y1)
    low = min(box[1] for box in boxes)
    frame.rect("m1", x_strip - STRAP / 2, low, x_strip + STRAP / 2, TOP + HEAD_OUT)


def bleeds(frame, cells):
    y = TOP - BLEED_L
    units, dummies = row(frame, cells["rbleed"], cells["rdummy_bleed"], BLEED_X, y,
                         BLEED_W, BLEED_L, BLEED_W + GAP, GAP)
    p_strap(frame, units, BLEED_W, y, "in_p")
    n_bridge(frame, units, BLEED_W, y, "in_n")
    for dx, strip in zip(dummies, (dummies[0] - 0.45, dummies[1] + DUMMY_W + 0.45)):
        tie_dummy(frame, heads(dx, y, DUMMY_W, BLEED_L), strip)
    return units + dummies, [BLEED_W] * 4 + [DUMMY_W] * 2


def loads_and_feedback(frame, cells):
    y_load = TOP - LOAD_L
    y_feed = y_load - HEAD_OUT - JOIN_GAP - HEAD_OUT - FEED_L
    pitch = LOAD_W + GAP
    loads, load_dummies = row(frame, cells["rload"], cells["rdummy_load"], LOAD_X, y_load,
                              LOAD_W, LOAD_L, pitch, GAP)
    inset = (LOAD_W - FEED_W) / 2
    feed_gap = pitch - FEED_W
    feeds, feed_dummies = row(frame, cells["rfeed"], cells["rfeed"],
                              loads[0] + inset - feed_gap - DUMMY_W, y_feed,
                              FEED_W, FEED_L, pitch, feed_gap)

    # out blocks: Rf top head to load bottom head, one per column
    y_low = y_feed + FEED_L + HEAD_IN
    y_high = y_load - HEAD_IN
    for fx in feeds:
        frame.rect("m1", fx + 0.02, y_low, fx + FEED_W - 0.02, y_high)

    # out_p on Metal2 over the n blocks, out_n bridged at the load heads
    y_strap = y_load - HEAD_OUT - JOIN_GAP / 2
    for fx in (feeds[0], feeds[3]):
        vias(frame, fx + 0.02, fx + FEED_W - 0.02, y_strap)
    frame.rect("m2", feeds[0] + 0.02, y_strap - STRAP / 2, feeds[3] + FEED_W - 0.02, y_strap + STRAP / 2)
    frame.label("m2", "out_p", (feeds[1] + feeds[2] + FEED_W) / 2, y_strap)
    n_bridge(frame, loads, LOAD_W, y_load, "out_n")

    # fb_p strap below, fb_n bridged
    p_strap(frame, feeds, FEED_W, y_feed, "fb_p")
    n_bridge(frame, feeds, FEED_W, y_feed, "fb_n")

    # dummies: load over Rf at each end share one strip
    for end in (0, 1):
        load_low, load_high = heads(load_dummies[end], y_load, DUMMY_W, LOAD_L)
        feed_low, feed_high = heads(feed_dummies[end], y_feed, DUMMY_W, FEED_L)
        join = (min(load_low[0], feed_high[0]), feed_high[1], max(load_low[2], feed_high[2]), load_low[3])
        outer = min(load_dummies[end], feed_dummies[end]) - 0.45 if end == 0 else \
            max(load_dummies[end], feed_dummies[end]) + DUMMY_W + 0.45
        tie_dummy(frame, [feed_low, join, load_high], outer)

    return loads + load_dummies, [LOAD_W] * 4 + [DUMMY_W] * 2


# ------------------------------------------------------------------------------
# Tail
# ------------------------------------------------------------------------------
# The npn13G2 cell has its collector strip above the emitters and its base
# strip below. Both leave to the right on Metal1. The emitter's Metal2 runs
# straight down over the base strip onto the top head of xrt.


def tail(frame, cells):
    frame.place(cells["npn_x4"], NPN_X, NPN_Y)
    x_rt = NPN_X + 2.775 - TAIL_W / 2
    y_rt = NPN_Y - 3.33 - 0.50 - 1.79
    frame.place(cells["rtail"], x_rt, y_rt)

    # emitter to the top head of xrt
    top_head = y_rt + TAIL_L + (HEAD_IN + HEAD_OUT) / 2
    frame.rect("m2", NPN_X - 0.925, top_head - 0.15, NPN_X + 6.475, NPN_Y - 0.785)
    vias(frame, NPN_X - 0.925, NPN_X + 6.475, top_head)
    frame.label("m2", "te", NPN_X + 2.775, NPN_Y - 2.6)

    # collector and base out to the right
    x_pin = NPN_X + 9.30
    frame.wire("m1", NPN_X + 6.4, NPN_Y + 1.24, x_pin, NPN_Y + 1.24, width=0.44)
    frame.label("m1", "tail", x_pin, NPN_Y + 1.24)
    frame.wire("m1", NPN_X + 6.4, NPN_Y - 1.14, x_pin, NPN_Y - 1.14, width=0.24)
    frame.label("m1", "vb_tail", x_pin, NPN_Y - 1.14)

    # bottom head of xrt to the substrate tap
    x_tap = x_rt + TAIL_W / 2 - 0.5
    y_tap = y_rt - 0.61 - 0.50 - 1.00
    frame.place(cells["ptap"], x_tap, y_tap)
    frame.rect("m1", x_tap + 0.08, y_tap + 0.5, x_tap + 0.92, y_rt - HEAD_IN)
    frame.label("m1", "vss", x_tap + 0.5, y_tap + 0.5)


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

def build():
    cells = pcells(PCELL_GDS)
    top = gdstk.Cell("aq_tia")
    frame = Frame(top)

    tail(frame, cells)
    columns = [bleeds(frame, cells), loads_and_feedback(frame, cells)]

    # vdd rail over every top head, dummies included
    y_head = TOP + (HEAD_IN + HEAD_OUT) / 2
    x0 = BLEED_X - 0.60
    x1 = LOAD_X + 13.10
    frame.rect("m2", x0, TOP + HEAD_IN, x1, TOP + HEAD_IN + VDD_RAIL)
    for xs, widths in columns:
        for x, width in zip(xs, widths):
            vias(frame, x + 0.02, x + width - 0.02, y_head)
    frame.label("m2", "vdd", (x0 + x1) / 2, TOP + HEAD_IN + VDD_RAIL / 2)

    return top


if __name__ == "__main__":
    write(build(), OUTPUT)
