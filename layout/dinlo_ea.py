#!/usr/bin/env python3
# =============================================================================
# dinlo_ea.py               KLayout drawing of the error amplifier
# =============================================================================

import os
import statistics
import sys

sys.path.insert(0, os.path.dirname(__file__))
import sg13
from sg13 import snap

OUTPUT = "build/gds/dinlo_ea.gds"

# -----------------------------------------------------------------------------
# Device sizes (um), as in spice/dinlo_ea.spice
# -----------------------------------------------------------------------------

# name          type      w/finger  fingers  l
MOS = {
    "xmbp":         ("pmosHV",  2.0,   1,  4.0),
    "xmbn":         ("nmosHV",  1.0,   1,  8.0),
    "xmt":          ("pmosHV",  2.0,   3,  4.0),
    "xm1a":         ("pmosHV", 10.0,   4,  3.0),
    "xm1b":         ("pmosHV", 10.0,   4,  3.0),
    "xm2a":         ("pmosHV", 10.0,   4,  3.0),
    "xm2b":         ("pmosHV", 10.0,   4,  3.0),
    "xm3b":         ("nmosHV",  5.0,   1, 14.0),
    "xm3a":         ("nmosHV",  5.0,   3, 14.0),
    "xm4b":         ("nmosHV",  5.0,   1, 14.0),
    "xm4a":         ("nmosHV",  5.0,   3, 14.0),
    "xm9":          ("nmosHV", 10.0,   1,  1.0),
    "xm10":         ("nmosHV", 10.0,   1,  1.0),
    "xm7":          ("pmosHV", 10.0,   1,  1.0),
    "xm8":          ("pmosHV", 10.0,   1,  1.0),
    "xm5":          ("pmosHV", 10.0,   2,  6.0),
    "xm6":          ("pmosHV", 10.0,   2,  6.0),
    "xmip":         ("pmosHV",  1.0,   1,  0.5),
    "xmin":         ("nmosHV",  1.0,   1,  0.5),
    "xmdp":         ("pmosHV",  1.0,   1,  0.5),
    "xmdn":         ("nmosHV",  1.0,   1,  0.5),
    "xmsw":         ("nmosHV",  1.0,   1,  0.5),
    "dummy_sp":     ("pmosHV", 10.0,   1,  3.0),
    "dummy_sn":     ("pmosHV", 10.0,   1,  3.0),
    "dummy_sink":   ("nmosHV",  5.0,   1, 14.0),
    "dummy_mirror": ("pmosHV", 10.0,   1,  6.0),
    "dummy_tail":   ("pmosHV",  2.0,   1,  4.0),
}

# name          type     w      l       segments
RES = {
    "xrp":          ("rppd",  0.5,  127.55, 10),
    "xrn":          ("rppd",  0.5,  127.55, 10),
}

# name          plate side
MIM = {
    "xcctrl1":      57.7,
    "xcctrl2":      57.7,
    "xcctrl3":      57.7,
    "xcctrl4":      57.7,
}

# -----------------------------------------------------------------------------
# Connections (drain, gate, source, bulk; resistor ends; MIM top, bottom)
# -----------------------------------------------------------------------------

NETS = {
    "xmbp":         ("IBP",   "IBP",   "VIN",   "VIN"),
    "xmbn":         ("IBN",   "IBN",   "VSS",   "VSS"),
    "xmt":          ("TAIL",  "IBP",   "VIN",   "VIN"),
    "xm1a":         ("FA",    "INP",   "SP",    "SP"),
    "xm1b":         ("DX",    "INP",   "SP",    "SP"),
    "xm2a":         ("FB",    "INN",   "SN",    "SN"),
    "xm2b":         ("DY",    "INN",   "SN",    "SN"),
    "xm3b":         ("DX",    "DX",    "VSS",   "VSS"),
    "xm3a":         ("FB",    "DX",    "VSS",   "VSS"),
    "xm4b":         ("DY",    "DY",    "VSS",   "VSS"),
    "xm4a":         ("FA",    "DY",    "VSS",   "VSS"),
    "xm9":          ("DA",    "IBN",   "FA",    "VSS"),
    "xm10":         ("OUT",   "IBN",   "FB",    "VSS"),
    "xm7":          ("DA",    "IBP",   "PA",    "VIN"),
    "xm8":          ("OUT",   "IBP",   "PB",    "VIN"),
    "xm5":          ("PA",    "DA",    "VIN",   "VIN"),
    "xm6":          ("PB",    "DA",    "VIN",   "VIN"),
    "xmip":         ("ENL",   "ENB",   "VIN",   "VIN"),
    "xmin":         ("ENL",   "ENB",   "VSS",   "VSS"),
    "xmdp":         ("IBP",   "ENL",   "VIN",   "VIN"),
    "xmdn":         ("IBN",   "ENB",   "VSS",   "VSS"),
    "xmsw":         ("OUT",   "ENB",   "VSS",   "VSS"),
    "dummy_sp":     ("SP",    "SP",    "SP",    "SP"),
    "dummy_sn":     ("SN",    "SN",    "SN",    "SN"),
    "dummy_sink":   ("VSS",   "VSS",   "VSS",   "VSS"),
    "dummy_mirror": ("VIN",   "VIN",   "VIN",   "VIN"),
    "dummy_tail":   ("VIN",   "VIN",   "VIN",   "VIN"),
    "xrp":          ("TAIL",  "SP"),
    "xrn":          ("TAIL",  "SN"),
    "xcctrl1":      ("OUT",   "VSS"),
    "xcctrl2":      ("OUT",   "VSS"),
    "xcctrl3":      ("OUT",   "VSS"),
    "xcctrl4":      ("OUT",   "VSS"),
}

PORTS = ["VIN", "VSS", "ENB", "INP", "INN", "OUT", "IBN", "IBP"]

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------

# Rows from the bottom. A group is one well (its net) or the substrate (None).
# The input pair sits in four wells, SP and SN crossed over rows 2 and 3.
PAIR_SP = [("dummy_sp", 1), ("xm1a", 2), ("xm1b", 2), ("dummy_sp", 1)]
PAIR_SN = [("dummy_sn", 1), ("xm2a", 2), ("xm2b", 2), ("dummy_sn", 1)]
ROWS = [
    [(None, [("dummy_sink", 1), ("xm4a", 1), ("xm3a", 1), ("xm3a", 1),
             ("xm3b", 1), ("xm4b", 1), ("xm4a", 1), ("xm3a", 1),
             ("xm4a", 1), ("dummy_sink", 1)])],
    [(None, [("xmbn", 1), ("xm9", 1), ("xm10", 1)]),
     ("VIN", ["degeneration"]),
     (None, [("xmin", 1), ("xmdn", 1), ("xmsw", 1)])],
    [("SP", PAIR_SP),
     ("SN", PAIR_SN),
     ("VIN", [("dummy_mirror", 1), ("xm5", 1), ("xm6", 2), ("xm5", 1),
              ("dummy_mirror", 1)])],
    [("SN", PAIR_SN[::-1]),
     ("SP", PAIR_SP[::-1]),
     ("VIN", [("xm7", 1), ("xm8", 1), ("dummy_tail", 1), ("xmt", 1),
              ("xmbp", 1), ("xmt", 2), ("dummy_tail", 1)]),
     ("VIN", [("xmip", 1), ("xmdp", 1)])],
]

# C_CTRL plates as a 2 x 2 block above the top channel
MIM_PLACE = [("xcctrl1", 0, 0), ("xcctrl2", 1, 0), ("xcctrl3", 0, 1),
             ("xcctrl4", 1, 1)]

# -----------------------------------------------------------------------------
# Drawing rules (um)
# -----------------------------------------------------------------------------

WIDE       = {"VIN": 1.0, "VSS": 1.0}   # track widths
TRACK      = 0.3
LANE       = 0.24
TAP_TO_DEV = 2.0
DEV_GAP    = 1.0
WELL_GAP   = 2.2
SLOT_MIN   = 1.7
RES_PITCH  = 1.5
MIM_GAP    = 3.0

canvas = sg13.Canvas("dinlo_ea")
rect = canvas.rect
vias = canvas.vias
stack = canvas.stack
tracks = {}   # (channel, net) -> [y, width, x_min, x_max]


def lane(row_lanes, x, net, y, width=LANE):
    """A Metal3 riser from a terminal up to its net's track above the row."""
    row_lanes.append((snap(x), width, net, y))


# -----------------------------------------------------------------------------
# Transistors
# -----------------------------------------------------------------------------

def mos(name, fingers, x, y, row_lanes):
    kind, width, _, length = MOS[name]
    drain, gate, source, _ = NETS[name]
    pitch = length + 0.38
    active = fingers * pitch + 0.3
    slot = max(active, SLOT_MIN)
    left = x + (slot - active) / 2
    canvas.place(kind, {"w": f"{width * fingers:.3f}u",
                        "l": f"{length:.3f}u", "ng": str(fingers)}, left, y)

    # gate strap
    rect("GatPoly", left + 0.34, y + width + 0.18,
         left + 0.34 + (fingers - 1) * pitch + length, y + width + 0.62)
    for finger in range(fingers):
        centre = left + 0.34 + finger * pitch + length / 2
        rect("Cont", centre - 0.08, y + width + 0.32,
             centre + 0.08, y + width + 0.48)
    rect("Metal1", x, y + width + 0.25, x + slot, y + width + 0.55)

    # source and drain bars

    # A 1 um device has no room for two 0.5 um bars inside 0.2 um margins,
    # so its bars run nearly to the edges of the active.
    margin, height = (0.2, 0.5) if width >= 2 else (0.03, 0.3)
    source_height = min(max(width / 4, 0.3), 3.0) if source in WIDE else height
    bars = {source: (y + margin, y + margin + source_height),
            drain: (y + width - margin - height, y + width - margin)}
    if source == drain:
        bars = {source: (y + 0.2, y + width - 0.2)}
    for column in range(fingers + 1):
        bottom, top = bars[source if column % 2 == 0 else drain]
        centre = left + 0.15 + column * pitch
        vias("Via1", centre - 0.105, bottom + 0.05, centre + 0.105, top - 0.05)
    for bottom, top in bars.values():
        rect("Metal2", x, bottom, x + slot, top)

    # risers
    gate_y = y + width + 0.4
    positions = {source: x + 0.3, drain: x + slot - 0.3}
    for net, position in positions.items():
        bottom, top = bars[net]
        lane(row_lanes, position, net, bottom)
        vias("Via2", position - 0.12, bottom, position + 0.12, top)
    gate_x = x + slot / 2
    if gate in positions:
        rect("Metal2", min(gate_x, positions[gate]) - 0.15, gate_y - 0.15,
             max(gate_x, positions[gate]) + 0.15, gate_y + 0.15)
        vias("Via1", gate_x - 0.15, gate_y - 0.15, gate_x + 0.15,
             gate_y + 0.15)
        bottom, _ = bars[gate]
        rect("Metal2", positions[gate] - 0.15, bottom,
             positions[gate] + 0.15, gate_y + 0.15)
    else:
        lane(row_lanes, gate_x, gate, gate_y)
        stack(["Via1", "Via2"], gate_x, gate_y, LANE)
    return slot


# -----------------------------------------------------------------------------
# Degeneration resistors
# -----------------------------------------------------------------------------

def degeneration(x, y, rail, row_lanes):
    """xrp and xrn interleaved segment by segment, a dummy at each end."""
    _, width, length, segments = RES["xrp"]
    piece = length / segments
    order = ["dummy"] + ["xrp", "xrn"] * segments + ["dummy"]
    for k in range(len(order)):
        canvas.place("rppd", {"w": f"{width:.3f}u", "l": f"{piece:.3f}u",
                              "b": "0"}, x + k * RES_PITCH, y)

    def head(k, upper):
        yy = y + piece + 0.28 if upper else y - 0.28
        return x + k * RES_PITCH + width / 2, yy

    # Each resistor starts at the top, so with an even count both ends are
    # at the top. The xrn joints run 0.8 um beyond the heads to clear the
    # xrp joints that cross them.
    for offset, name in enumerate(["xrp", "xrn"]):
        places = [1 + offset + 2 * k for k in range(segments)]
        shift = 0.8 * offset
        for k in range(segments - 1):
            upper = k % 2 == 1
            sign = 1 if upper else -1
            x1, yy = head(places[k], upper)
            x2, _ = head(places[k + 1], upper)
            joint = yy + sign * shift
            for xc in (x1, x2):
                rect("Metal1", xc - 0.15, min(yy, joint) - 0.15, xc + 0.15,
                     max(yy, joint) + 0.15)
                vias("Via1", xc - 0.15, joint - 0.15, xc + 0.15,
                     joint + 0.15)
            rect("Metal2", x1 - 0.15, joint - 0.15, x2 + 0.15, joint + 0.15)
        for net, k in zip(NETS[name], (places[0], places[-1])):
            xc, yy = head(k, True)
            stack(["Via1", "Via2"], xc, yy, LANE)
            lane(row_lanes, xc, net, yy - 0.15)

    # dummies shorted to the well
    for k in (0, len(order) - 1):
        (xc, low), (_, high) = head(k, False), head(k, True)
        for yy in (low, high):
            vias("Via1", xc - 0.15, yy - 0.15, xc + 0.15, yy + 0.15)
        rect("Metal2", xc - 0.15, low - 0.15, xc + 0.15, high + 0.15)
        stack(["Via2"], xc, high, LANE)
        lane(row_lanes, xc, rail, high - 0.15)
    return (len(order) - 1) * RES_PITCH + width, piece + 2.4


# -----------------------------------------------------------------------------
# Rows and channels
# -----------------------------------------------------------------------------

def row(groups, y0, row_lanes):
    x = 0.0
    y_dev = y0 + TAP_TO_DEV
    row_top = 0.0
    for well, members in groups:
        start = x
        x += 1.4 if well else 3.0
        group_height = 0.0
        thick = []
        for member in members:
            if member == "degeneration":
                width, height = degeneration(x, y_dev + 1.6, well or "VSS",
                                             row_lanes)
                group_height = max(group_height, height + 1.6)
            else:
                name, fingers = member
                width = mos(name, fingers, x, y_dev, row_lanes)
                group_height = max(group_height, MOS[name][1] + 0.6)
                thick.append((x, x + width))
            x += width + DEV_GAP
        x += (1.0 if well else 3.0) - DEV_GAP

        # well or substrate ties
        tap = "ntap1" if well else "ptap1"
        canvas.place(tap, {"w": f"{x - start - 1.4:.3f}u", "l": "1u"},
                     start + 0.7, y0)
        lane(row_lanes, start + 1.0, well or "VSS", y0 + 0.5)
        vias("Via1", start + 0.8, y0 + 0.3, start + 1.2, y0 + 0.7)
        vias("Via2", start + 0.8, y0 + 0.3, start + 1.2, y0 + 0.7)
        top = y_dev + group_height + 0.7
        if well:
            rect("NWell", start, y0 - 0.7, x, top)
        else:
            ring = y_dev + group_height + 0.5
            canvas.place("ptap1", {"w": f"{x - start - 1.4:.3f}u", "l": "1u"},
                         start + 0.7, ring)
            # The side ties stop 0.4 um short of the bottom and top ones,
            # because abutted ties put contacts too close at some lengths.
            for side in (start + 0.7, x - 1.7):
                canvas.place("ptap1", {"w": "1u",
                                       "l": f"{ring - y0 - 1.8:.3f}u"},
                             side, y0 + 1.4)
                for joint in (y0 + 1.0, ring):
                    rect("Metal1", side + 0.08, joint - 0.7, side + 0.92,
                         joint + 0.7)
            top = ring + 1.0
        if thick:
            rect("ThickGateOx", thick[0][0] - 0.7, y_dev - 0.62,
                 thick[-1][1] + 0.7, y_dev + group_height + 0.1)
        row_top = max(row_top, top)
        x += WELL_GAP
    return row_top


def channel(index, bottom, row_lanes, extra_nets=()):
    """Give every net of the row below its own track, then draw the risers."""
    nets = list(dict.fromkeys([net for _, _, net, _ in row_lanes] +
                              list(extra_nets)))
    y = bottom + 0.6
    for net in nets:
        width = WIDE.get(net, TRACK)
        xs = [x for x, _, n, _ in row_lanes if n == net]
        tracks[(index, net)] = [y + width / 2, width,
                                min(xs, default=None), max(xs, default=None)]
        y += width + 0.4
    for x, width, net, foot in row_lanes:
        track_y, track_width = tracks[(index, net)][:2]
        rect("Metal3", x - width / 2, foot - 0.15, x + width / 2,
             track_y + track_width / 2)
        vias("Via3", x - width / 2, track_y - track_width / 2,
             x + width / 2, track_y + track_width / 2)
    return y + 0.2


# -----------------------------------------------------------------------------
# Integrating capacitor
# -----------------------------------------------------------------------------

def capacitor(y0):
    """C_CTRL above the top channel, with Metal5 tails down to its tracks."""
    side = MIM["xcctrl1"]
    span = 2 * side + MIM_GAP
    y_block = y0 + 6.0
    for name, column, line in MIM_PLACE:
        canvas.place("cmim", {"w": f"{side}u", "l": f"{side}u"},
                     column * (side + MIM_GAP),
                     y_block + line * (side + MIM_GAP))

    # bottom plates on Metal5, top plates on TopMetal1
    rect("Metal5", -0.6, y_block - 0.6, span + 0.6, y_block + span + 0.6)
    for line in range(2):
        yc = y_block + line * (side + MIM_GAP) + side / 2
        rect("TopMetal1", side - 1.0, yc - 1.0, side + MIM_GAP + 1.0,
             yc + 1.0)
    rect("TopMetal1", side / 2 - 1.0, y_block + side - 1.0, side / 2 + 1.0,
         y_block + side + MIM_GAP + 1.0)

    # tails
    top_x, bottom_x = side / 2, side + MIM_GAP + side / 2
    rect("TopMetal1", top_x - 1.0, y0 + 0.6, top_x + 1.0, y_block + 2.0)
    rect("Metal5", top_x - 1.0, y0 + 0.6, top_x + 1.0, y0 + 2.6)
    rect("TopVia1", top_x - 0.21, y0 + 1.39, top_x + 0.21, y0 + 1.81)
    rect("Metal5", bottom_x - 1.0, y0 + 0.6, bottom_x + 1.0, y_block)
    return [(top_x, "OUT"), (bottom_x, "VSS")]


# -----------------------------------------------------------------------------
# Build
# -----------------------------------------------------------------------------

def check_floorplan():
    drawn = {}
    for groups in ROWS:
        for _, members in groups:
            for member in members:
                if member != "degeneration":
                    drawn[member[0]] = drawn.get(member[0], 0) + member[1]
    for name, (_, _, fingers, _) in MOS.items():
        if not name.startswith("dummy") and drawn.get(name) != fingers:
            raise SystemExit(f"{name}: {drawn.get(name)} fingers drawn, "
                             f"{fingers} in the table")


def build():
    check_floorplan()
    y = 0.0
    for index, groups in enumerate(ROWS):
        row_lanes = []
        top = row(groups, y, row_lanes)
        extra = ["OUT", "VSS"] if index == len(ROWS) - 1 else []
        y = channel(index, top + 0.3, row_lanes, extra) + 1.0

    # capacitor tails land on the top channel
    top_channel = len(ROWS) - 1
    blocked = []
    for xc, net in capacitor(y):
        track = tracks[(top_channel, net)]
        track[2] = xc if track[2] is None else min(track[2], xc)
        track[3] = xc if track[3] is None else max(track[3], xc)
        rect("Metal5", xc - 1.0, track[0] - track[1] / 2, xc + 1.0, y + 0.6)
        vias("Via4", xc - 1.0, track[0] - track[1] / 2, xc + 1.0,
             track[0] + track[1] / 2)
        blocked.append((xc - 1.0, xc + 1.0))

    # Metal5 columns join a net's tracks in different channels
    columns = []
    for net in sorted({net for _, net in tracks}):
        used = sorted(c for c, n in tracks if n == net)
        if len(used) < 2:
            continue
        spots = [tracks[(c, net)] for c in used]
        width = max(WIDE.get(net, 0.5), 0.5)
        y1 = spots[0][0] - spots[0][1] / 2
        y2 = spots[-1][0] + spots[-1][1] / 2
        start = statistics.median(s[2] for s in spots if s[2] is not None)
        reach_top = used[-1] == top_channel
        for shift in range(800):
            for sign in (1, -1):
                xc = snap(start + sign * shift * 0.5)
                x1, x2 = xc - width / 2, xc + width / 2
                clash = any(x1 < b2 + 0.6 and x2 > b1 - 0.6 and
                            y1 < d2 + 0.6 and y2 > d1 - 0.6
                            for b1, b2, d1, d2 in columns)
                if reach_top:
                    clash = clash or any(x1 < b2 + 0.6 and x2 > b1 - 0.6
                                         for b1, b2 in blocked)
                if not clash and x1 > 0:
                    break
            if not clash and x1 > 0:
                break
        columns.append((x1, x2, y1, y2))
        rect("Metal5", x1, y1, x2, y2)
        for spot in spots:
            vias("Via4", x1, spot[0] - spot[1] / 2, x2, spot[0] + spot[1] / 2)
            spot[2] = x1 if spot[2] is None else min(spot[2], x1)
            spot[3] = x2 if spot[3] is None else max(spot[3], x2)

    # tracks
    for (c, net), (yc, width, x1, x2) in tracks.items():
        grow = max(0.0, 2.0 - (x2 - x1)) / 2
        rect("Metal4", x1 - 0.6 - grow, yc - width / 2, x2 + 0.6 + grow,
             yc + width / 2)

    # ports on their lowest track
    for net in PORTS:
        c = min(c for c, n in tracks if n == net)
        yc, width, x1, x2 = tracks[(c, net)]
        canvas.pin(net, "Metal4", x1 - 0.6, yc - width / 2, x2 + 0.6,
                   yc + width / 2)


if __name__ == "__main__":
    build()
    canvas.write(OUTPUT)
