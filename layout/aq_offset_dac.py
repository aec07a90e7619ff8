# ------------------------------------------------------------------------------
# aq_offset_dac.py    drawn signed 5-bit offset DAC
# ------------------------------------------------------------------------------
# Placement (um, origin at the lower left unit's active corner):
#
#   part             where                          reason
#   sink row B       18 units, y 0 .. 3             upright, drains up into the channel
#   sink row A       18 units, y 6.4 .. 9.4         row B turned by 180 degrees
#   source channel   s4 .. s0 tracks, y 3.5 .. 5.9  shared by both rows and the pairs
#   steering pairs   x 38 .. 53.5, tops at y 3      beside the channel, cell 4 nearest
#   divider          x 16.9 .. 36.1, y -15 .. -4    under the array, out of the channel
#
# The 31 sink units and one inner dummy fill 2 x 16 slots in point symmetry
# about the array centre, so every cell of two or more units has its centroid
# there. Cell 0 and the inner dummy share the two middle slots. Each row ends in
# a dummy unit on vss. The row pattern spreads cell 4 over every second slot
# and puts its neighbours of cells 0 .. 3 between, which keeps the code -1 to 0
# transition on interleaved units.

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from shapes import Frame, pcells, write  # noqa: E402

PCELL_GDS = "build/gds/aq_offset_dac_pcells.gds"
OUTPUT = "build/gds/aq_offset_dac.gds"

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

PX = 2.00                          # sink unit pitch
UNIT_W = 3.00
UNIT_X = 1.68                      # unit active width
ROW_A = 9.40                       # top edge of row A's active
COLUMNS = 18

# row B pattern, inner slots; row A takes it turned round, with the inner
# dummy in place of cell 0, so each unit's partner is its mirror image through
# the array centre
PATTERN = [4, 3, 4, 2, 4, 3, 4, 1, 0, 4, 3, 4, 2, 4, 3, 4]

TRACK = {4: 3.5, 3: 4.1, 2: 4.7, 1: 5.3, 0: 5.9}
OUT_Y = {"p": 6.9, "n": 7.9}
GATE_Y = -0.55                     # gate contacts and vb_dac track, local
RAIL_Y = -1.50                     # vss rail, local
PTAP_Y = -2.60

STEER_X = 38.0
STEER_PX = 1.60
STEER_TOP = 3.0
# (cell, width, (gate, drain) of each device); cell 4 is crossed
PAIRS = [(4, 16, ("d4", "n"), ("ref", "p")),
         (3, 8, ("d3", "p"), ("ref", "n")),
         (2, 4, ("d2", "p"), ("ref", "n")),
         (1, 2, ("d1", "p"), ("ref", "n")),
         (0, 1, ("d0", "p"), ("ref", "n"))]

REF_Y = -15.0                      # ref track, Metal3
DIGIT_Y = -14.3                    # bit labels
RAIL_END = 36.0                    # row B's rail reaches the divider's vss head
LEFT_VSS_X = -1.5
LEFT_BIAS_X = -0.8

RES_RIGHT = 35.5                   # near heads, bars to the left
RES_BOTTOM = -14.8
RES_PITCH = 0.90
RES_GAP = 2.0                      # between the two strings
TOP_BARS, TOP_L = 5, 17.0          # 85 um
BOTTOM_BARS, BOTTOM_L = 6, 18.0    # 108 um

# ------------------------------------------------------------------------------
# Sink units
# ------------------------------------------------------------------------------
# Local frame: x along the row, y from the active bottom, the source channel
# at +y. Source and gate leave on the outer side, the drain into the channel.


def sink_unit(frame, unit, x, cell):
    frame.place(unit, x, 0.0)
    gate_x, source_x, drain_x = x + 0.84, x + 0.15, x + 1.53

    frame.rect("poly", x + 0.34, -0.75, x + 1.34, -0.10)
    frame.rect("cont", gate_x - 0.08, GATE_Y - 0.08, gate_x + 0.08, GATE_Y + 0.08)
    frame.rect("m1", gate_x - 0.18, GATE_Y - 0.18, gate_x + 0.18, GATE_Y + 0.18)
    frame.wire("m1", source_x, 0.0, source_x, RAIL_Y)

    if cell is None:
        frame.wire("m1", drain_x, 0.0, drain_x, GATE_Y)
        frame.rect("m1", source_x - 0.1, GATE_Y - 0.18, drain_x + 0.1, GATE_Y + 0.18)
        return None

    frame.stack(gate_x, GATE_Y, "m1", "m2")
    return drain_x


def sink_row(frame, cells, pattern, channel):
    drains = {cell: [] for cell in TRACK}
    gates = []
    for column in range(COLUMNS):
        cell = pattern[column - 1] if 0 < column < COLUMNS - 1 else None
        x = column * PX
        drain_x = sink_unit(frame, cells["nmos_unit"], x, cell)
        if column % 2 == 0:
            frame.place(cells["ptap"], x + 0.34, PTAP_Y)
        if drain_x is None:
            continue
        track = channel(cell)
        frame.wire("m1", drain_x, UNIT_W, drain_x, track)
        frame.stack(drain_x, track, "m1", "m2", across="m2", along="m1")
        drains[cell].append(frame.point(drain_x, track)[0])
        gates.append(frame.point(x + 0.84, GATE_Y)[0])
    return drains, gates


# ------------------------------------------------------------------------------
# Steering pairs
# ------------------------------------------------------------------------------
# Both devices of a pair upright side by side: source and drain leave at the
# top, the gate contact at the bottom and a Metal2 drop to the bit label or the
# ref track.

def steering(frame, cells, slot, width, gate, drain, track):
    x = STEER_X + slot * STEER_PX
    y0 = STEER_TOP - width
    frame.place(cells[f"nmos_w{width}"], x, y0)
    gate_x, source_x, drain_x = x + 0.565, x + 0.15, x + 0.98

    gate_y = y0 - 0.55
    frame.rect("poly", x + 0.34, y0 - 0.75, x + 0.79, y0 - 0.10)
    frame.rect("cont", gate_x - 0.08, gate_y - 0.08, gate_x + 0.08, gate_y + 0.08)
    frame.rect("m1", gate_x - 0.18, gate_y - 0.18, gate_x + 0.18, gate_y + 0.18)
    frame.stack(gate_x, gate_y, "m1", "m2")
    if gate == "ref":
        frame.wire("m2", gate_x, gate_y, gate_x, REF_Y)
        frame.stack(gate_x, REF_Y, "m2", "m3", across="m3", along="m2")
    else:
        frame.wire("m2", gate_x, gate_y, gate_x, DIGIT_Y)
        frame.label("m2", gate, gate_x, DIGIT_Y)

    frame.wire("m1", source_x, STEER_TOP, source_x, track)
    frame.stack(source_x, track, "m1", "m2", across="m2", along="m1")
    frame.wire("m1", drain_x, STEER_TOP, drain_x, OUT_Y[drain])
    frame.stack(drain_x, OUT_Y[drain], "m1", "m2", across="m2", along="m1")
    return gate_x, source_x, drain_x


# ------------------------------------------------------------------------------
# Reference divider
# ------------------------------------------------------------------------------
# A serpentine of straight bars, bar 0 at the bottom, from vdd at its left end
# to vss at the right end of the top bar, joined head to head on Metal1. The
# two strings get their own implant and block layers, since their bodies
# differ in length.

def divider(frame, cells):
    bars = []
    y = RES_BOTTOM
    for string, count, length in (("top", TOP_BARS, TOP_L), ("bottom", BOTTOM_BARS, BOTTOM_L)):
        first = y
        for _ in range(count):
            frame.place(cells[f"rppd_{string}"], RES_RIGHT, y, rotation=1)
            bars.append((y, length))
            y += RES_PITCH
        last = y - RES_PITCH
        left = RES_RIGHT - length
        frame.rect("psd", left - 0.61, first - 0.18, RES_RIGHT + 0.61, last + 0.68)
        frame.rect("salblk", left, first - 0.20, RES_RIGHT, last + 0.70)
        frame.rect("extblk", left - 0.61, first - 0.20, RES_RIGHT + 0.61, last + 0.70)
        y += RES_GAP - RES_PITCH

    def head(bar, near):
        bar_y, length = bars[bar]
        return (RES_RIGHT + 0.28 if near else RES_RIGHT - length - 0.28), bar_y

    for bar in range(len(bars) - 1):
        (x, y0), (_, y1) = head(bar, bar % 2 == 0), head(bar + 1, bar % 2 == 0)
        frame.rect("m1", x - 0.15, y0 + 0.02, x + 0.15, y1 + 0.48)

    vdd_x, vdd_y = head(0, False)
    frame.label("m1", "vdd", vdd_x, vdd_y + 0.25)

    ref_x, ref_y = RES_RIGHT + 0.28, (bars[TOP_BARS - 1][0] + bars[TOP_BARS][0] + 0.5) / 2
    frame.stack(ref_x, ref_y, "m1", "m3")
    frame.wire("m3", ref_x, ref_y, ref_x, REF_Y)

    vss_x, vss_y = head(len(bars) - 1, True)
    frame.wire("m1", vss_x, vss_y + 0.25, vss_x, RAIL_Y)
    return ref_x


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

def build():
    cells = pcells(PCELL_GDS)

    top = gdstk.Cell("aq_offset_dac")
    frame = Frame(top)
    row_length = (COLUMNS - 1) * PX + UNIT_X

    # sink rows, with their vb_dac tracks and vss rails drawn in the cell's frame
    row_b = Frame(top)
    row_a = Frame(top, -1, -1, row_length, ROW_A)
    stops = {cell: [] for cell in TRACK}
    pattern_a = [None if cell == 0 else cell for cell in PATTERN]
    for row, pattern, channel in ((row_b, PATTERN, lambda cell: TRACK[cell]),
                                  (row_a, pattern_a, lambda cell: ROW_A - TRACK[cell])):
        drains, gates = sink_row(row, cells, pattern, channel)
        for cell, xs in drains.items():
            stops[cell] += xs
        gate_y, rail_y = row.point(0, GATE_Y)[1], row.point(0, RAIL_Y)[1]
        frame.wire("m2", LEFT_BIAS_X, gate_y, max(gates), gate_y)
        frame.wire("m1", LEFT_VSS_X, rail_y, RAIL_END, rail_y, width=0.6)
    frame.rect("tgo", -0.6, PTAP_Y - 0.3, STEER_X - 0.5, ROW_A - PTAP_Y + 0.3)

    # left joins of both rows' vb_dac tracks and vss rails
    for x, y0, y1, low, name in ((LEFT_BIAS_X, GATE_Y, ROW_A - GATE_Y, "m2", "vb_dac"),
                                 (LEFT_VSS_X, RAIL_Y, ROW_A - RAIL_Y, "m1", "vss")):
        frame.wire("m3", x, y0, x, y1)
        for y in (y0, y1):
            frame.stack(x, y, low, "m3")
        frame.label("m3", name, x, (y0 + y1) / 2)

    # steering pairs
    refs = []
    outs = {"p": [], "n": []}
    for pair, (cell, width_um, first, second) in enumerate(PAIRS):
        for side, (gate, drain) in enumerate((first, second)):
            gate_x, source_x, drain_x = steering(frame, cells, 2 * pair + side, width_um,
                                                 gate, drain, TRACK[cell])
            stops[cell].append(source_x)
            outs[drain].append(drain_x)
            if gate == "ref":
                refs.append(gate_x)
    last = STEER_X + 9 * STEER_PX
    frame.rect("tgo", STEER_X - 0.6, STEER_TOP - 16 - 1.1, last + 1.75, STEER_TOP + 0.6)

    # source channel and outputs
    for cell, y in TRACK.items():
        frame.wire("m2", min(stops[cell]), y, max(stops[cell]), y)
        frame.label("m2", f"s{cell}", max(stops[cell]) - 0.6, y)
    for net, y in OUT_Y.items():
        frame.wire("m2", min(outs[net]), y, max(outs[net]), y)
        frame.label("m2", net, min(outs[net]) if net == "p" else max(outs[net]), y)

    # divider and ref
    ref_x = divider(frame, cells)
    frame.wire("m3", ref_x, REF_Y, max(refs), REF_Y)
    frame.label("m3", "ref", STEER_X - 0.5, REF_Y)

    return top


if __name__ == "__main__":
    write(build(), OUTPUT)
