#!/usr/bin/env python3
# =============================================================================
# dinlo_bias.py             KLayout drawing of the Dinlo bias
# =============================================================================

import os
import statistics
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import sg13

OUTPUT = "build/gds/dinlo_bias.gds"

# -----------------------------------------------------------------------------
# Device sizes (um), as in spice/dinlo_bias.spice
# -----------------------------------------------------------------------------

# name        type      w/finger  fingers  l
MOS = {
    "xmpinv":  ("pmosHV",  1.00,   1,   0.45),
    "xmninv":  ("nmosHV",  0.50,   1,   0.45),
    "xmpa":    ("pmosHV",  1.50,   1,   6.00),
    "xmpac":   ("pmosHV",  4.00,   1,   2.00),
    "xmnac":   ("nmosHV",  4.00,   1,   2.00),
    "xmna":    ("nmosHV",  0.75,   1,   6.00),
    "xmpb":    ("pmosHV",  1.50,   1,   6.00),
    "xmpbc":   ("pmosHV",  4.00,   1,   2.00),
    "xmnbc":   ("nmosHV",  4.00,   4,   2.00),
    "xmnb":    ("nmosHV",  0.75,   4,   6.00),
    "xmsu":    ("pmosHV",  0.30,   1, 150.00),
    "xmsc":    ("nmosHV",  0.30,   1,   0.45),
    "xmsi":    ("nmosHV",  1.00,   1,   1.00),
    "xmsd":    ("nmosHV",  0.40,   1,   8.00),
    "xmpoff":  ("pmosHV",  0.50,   1,   0.45),
    "xmnoff":  ("nmosHV",  0.50,   1,   0.45),
    "xmpo1":   ("pmosHV",  1.50,   1,   6.00),
    "xmpo1c":  ("pmosHV",  4.00,   1,   2.00),
    "xmpo2":   ("pmosHV",  1.50,   1,   6.00),
    "xmpo2c":  ("pmosHV",  4.00,   1,   2.00),
    "xmpo3":   ("pmosHV",  1.50,   1,   6.00),
    "xmpo3c":  ("pmosHV",  4.00,   1,   2.00),
    "xmno1c":  ("nmosHV",  4.00,   1,   2.00),
    "xmno1":   ("nmosHV",  0.75,   1,   6.00),
    "xmno2c":  ("nmosHV",  4.00,   1,   2.00),
    "xmno2":   ("nmosHV",  0.75,   1,   6.00),
    "dummy_n": ("nmosHV",  0.75,   1,   6.00),
    "dummy_c": ("nmosHV",  4.00,   1,   2.00),
    "dummy_p": ("pmosHV",  1.50,   1,   6.00),
}

# name        type      w      l       segments
RES = {
    "xrs":     ("rppd",   0.5,  349.3,  10),
}

# -----------------------------------------------------------------------------
# Connections (drain, gate, source, bulk; resistor ends)
# -----------------------------------------------------------------------------

NETS = {
    "xmpinv":  ("ENB",      "EN",       "VIN",      "VIN"),
    "xmninv":  ("ENB",      "EN",       "VSS",      "VSS"),
    "xmpa":    ("PA",       "PG",       "VIN",      "VIN"),
    "xmpac":   ("NG",       "PG",       "PA",       "VIN"),
    "xmnac":   ("NG",       "NG",       "NA",       "VSS"),
    "xmna":    ("NA",       "NG",       "VSS",      "VSS"),
    "xmpb":    ("PB",       "PG",       "VIN",      "VIN"),
    "xmpbc":   ("PG",       "PG",       "PB",       "VIN"),
    "xmnbc":   ("PG",       "NG",       "NB",       "VSS"),
    "xmnb":    ("NB",       "NG",       "RS",       "VSS"),
    "xmsu":    ("ST",       "ENB",      "VIN",      "VIN"),
    "xmsc":    ("ST",       "ENB",      "VSS",      "VSS"),
    "xmsi":    ("PG",       "ST",       "NG",       "VSS"),
    "xmsd":    ("ST",       "NG",       "VSS",      "VSS"),
    "xmpoff":  ("PG",       "EN",       "VIN",      "VIN"),
    "xmnoff":  ("NG",       "ENB",      "VSS",      "VSS"),
    "xmpo1":   ("PO1",      "PG",       "VIN",      "VIN"),
    "xmpo1c":  ("IBN_EA",   "PG",       "PO1",      "VIN"),
    "xmpo2":   ("PO2",      "PG",       "VIN",      "VIN"),
    "xmpo2c":  ("IBN_SH",   "PG",       "PO2",      "VIN"),
    "xmpo3":   ("PO3",      "PG",       "VIN",      "VIN"),
    "xmpo3c":  ("IBN_FVF",  "PG",       "PO3",      "VIN"),
    "xmno1c":  ("IBP_EA",   "NG",       "NO1",      "VSS"),
    "xmno1":   ("NO1",      "NG",       "VSS",      "VSS"),
    "xmno2c":  ("IBP_FVF",  "NG",       "NO2",      "VSS"),
    "xmno2":   ("NO2",      "NG",       "VSS",      "VSS"),
    "dummy_n": ("VSS",      "VSS",      "VSS",      "VSS"),
    "dummy_c": ("VSS",      "VSS",      "VSS",      "VSS"),
    "dummy_p": ("VIN",      "VIN",      "VIN",      "VIN"),
    "xrs":     ("RS",       "VSS"),
}

PORTS = ["VIN", "VSS", "EN", "ENB", "IBN_EA", "IBP_EA", "IBN_SH", "IBN_FVF",
         "IBP_FVF"]

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------

# Rows from the bottom, each a list of groups in one well (its net) or on the
# substrate (None). A placement (device, fingers) may draw part of a device.
# The K = 4 pairs sit about their unit device, with the sunk-output copies
# and a dummy at each end.
ROWS = [
    [(None, [("dummy_n", 1), ("xmno1", 1), ("xmnb", 2), ("xmna", 1),
             ("xmnb", 2), ("xmno2", 1), ("dummy_n", 1),
             ("dummy_c", 1), ("xmno1c", 1), ("xmnbc", 2), ("xmnac", 1),
             ("xmnbc", 2), ("xmno2c", 1), ("dummy_c", 1)]),
     (None, ["xrs"])],
    [(None, [("xmninv", 1), ("xmnoff", 1), ("xmsc", 1), ("xmsi", 1),
             ("xmsd", 1)]),
     ("VIN", [("dummy_p", 1), ("xmpo1", 1), ("xmpa", 1), ("xmpo3", 1),
              ("xmpb", 1), ("xmpo2", 1), ("dummy_p", 1),
              ("xmpo1c", 1), ("xmpac", 1), ("xmpo3c", 1), ("xmpbc", 1),
              ("xmpo2c", 1)])],
    [("VIN", [("xmpinv", 1), ("xmpoff", 1), ("xmsu", 1)])],
]

# Drawn with source and drain exchanged, so that ST leaves xmsu at the end
# nearest the other start-up devices. Capacitance on ST delays the start.
FLIPPED = {"xmsu"}

# -----------------------------------------------------------------------------
# Drawing rules (um)
# -----------------------------------------------------------------------------

WIDE       = {"VIN": 2.0, "VSS": 1.0}   # track widths
TRACK      = 0.3
LANE       = 0.24
TAP_TO_DEV = 3.0
DEV_GAP    = 1.0
WELL_GAP   = 2.2
SLOT_MIN   = 2.2
SOURCE_BAR = 0.8    # bar tops below the active area
DRAIN_BAR  = 1.4

canvas = sg13.Canvas("dinlo_bias")
rect, place, vias, stack = canvas.rect, canvas.place, canvas.vias, canvas.stack
snap = sg13.snap
tracks = {}   # (channel, net) -> [y, width, x_min, x_max]


def lane(row_lanes, x, net, y, width=LANE):
    row_lanes.append((snap(x), width, net, y))


# -----------------------------------------------------------------------------
# Transistors
# -----------------------------------------------------------------------------

def mos(name, fingers, x, y, row_lanes):
    """One PCell, gate strapped above, source and drain bars below."""
    kind, width, _, length = MOS[name]
    drain, gate, source, _ = NETS[name]
    if name in FLIPPED:
        drain, source = source, drain
    pitch = length + 0.38
    active = fingers * pitch + 0.3
    slot = max(active, SLOT_MIN)
    left = x + (slot - active) / 2
    place(kind, {"w": f"{width * fingers:.3f}u", "l": f"{length:.3f}u",
                 "ng": str(fingers)}, left, y)

    # gate strap
    rect("GatPoly", left + 0.34, y + width + 0.18,
         left + 0.34 + (fingers - 1) * pitch + length, y + width + 0.62)
    for finger in range(fingers):
        centre = left + 0.34 + finger * pitch + length / 2
        rect("Cont", centre - 0.08, y + width + 0.32,
             centre + 0.08, y + width + 0.48)
    rect("Metal1", x, y + width + 0.25, x + slot, y + width + 0.55)
    gate_y = y + width + 0.4
    lane(row_lanes, x + slot / 2, gate, gate_y)
    stack(["Via1", "Via2"], x + slot / 2, gate_y, LANE)

    # Narrow fingers leave no room for bars over the active area, so every
    # column drops on Metal1 to a bar below the device. Each bar reaches only
    # its own columns, so that ST does not run beside the long VIN bar of xmsu.
    bars = {source: y - SOURCE_BAR, drain: y - DRAIN_BAR}
    if source == drain:
        bars = {source: y - SOURCE_BAR}
    lanes = {source: x + 0.3, drain: x + slot - 0.3}
    reach = {net: [lanes[net]] for net in bars}
    for column in range(fingers + 1):
        net = source if column % 2 == 0 else drain
        centre = left + 0.15 + column * pitch
        reach[net].append(centre)
        rect("Metal1", centre - 0.08, bars[net] - 0.3, centre + 0.08, y + 0.1)
        vias("Via1", centre - 0.1, bars[net] - 0.3, centre + 0.1, bars[net])
    for net, top_ in bars.items():
        rect("Metal2", max(x, min(reach[net]) - 0.25), top_ - 0.3,
             min(x + slot, max(reach[net]) + 0.25), top_)
        lane(row_lanes, lanes[net], net, top_ - 0.3)
        vias("Via2", lanes[net] - 0.12, top_ - 0.3, lanes[net] + 0.12, top_)
    return slot


# -----------------------------------------------------------------------------
# Resistors
# -----------------------------------------------------------------------------

def place_turned(pcell, params, x, y):
    """A PCell turned by 90 degrees, so its length runs along x."""
    cell = canvas.layout.create_cell(pcell, "SG13_dev", params)
    canvas.top.insert(sg13.db.DCellInstArray(
        cell.cell_index(), sg13.db.DTrans(1, False, snap(x), snap(y))))


def resistor(name, x, y, row_lanes):
    """Equal segments in series along x, a dummy segment above and below.

    The resistor fills its own substrate ring, whose sides take the ties.
    """
    kind, width, length, segments = RES[name]
    first, _ = NETS[name]
    piece = length / segments
    pitch = width + 1.0
    left = x + 0.45
    for k in range(segments + 2):
        place_turned(kind, {"w": f"{width:.3f}u", "l": f"{piece:.3f}u",
                            "b": "0"}, left + piece, y + k * pitch)

    def end(k, right):
        return (left + piece + 0.28 if right else left - 0.28,
                y + k * pitch + width / 2)

    # series joins, odd segments turning on the right
    for k in range(1, segments):
        (centre, y1), (_, y2) = end(k, k % 2), end(k + 1, k % 2)
        rect("Metal1", centre - 0.13, y1, centre + 0.13, y2)

    # first end up to its track, the VSS end and dummies to the ring sides
    ring = (x - 1.8, left + piece + 0.45 + 1.8)
    centre, height = end(1, False)
    stack(["Via1", "Via2"], centre, height, LANE)
    lane(row_lanes, centre, first, height - 0.15)
    ties = [(0, False), (0, True), (segments + 1, False),
            (segments + 1, True), (segments, segments % 2 == 1)]
    for k, right in ties:
        centre, height = end(k, right)
        side = ring[1] if right else ring[0]
        rect("Metal1", min(centre, side), height - 0.13, max(centre, side),
             height + 0.13)
    return 0.9 + piece, (segments + 2) * pitch - width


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
            if isinstance(member, str):
                width, height = resistor(member, x, y_dev, row_lanes)
                group_height = max(group_height, height)
            else:
                name, fingers = member
                width = mos(name, fingers, x, y_dev, row_lanes)
                group_height = max(group_height, MOS[name][1] + 0.6)
                thick.append((x, x + width))
            x += width + DEV_GAP
        x += (1.0 if well else 3.0) - DEV_GAP

        # well or substrate ties
        lane(row_lanes, start + 1.0, well or "VSS", y0 + 0.5)
        vias("Via1", start + 0.8, y0 + 0.3, start + 1.2, y0 + 0.7)
        vias("Via2", start + 0.8, y0 + 0.3, start + 1.2, y0 + 0.7)
        top_ = y_dev + group_height + 0.7
        if well:
            place("ntap1", {"w": f"{x - start - 1.4:.3f}u", "l": "1u"},
                  start + 0.7, y0)
            rect("NWell", start, y0 - 0.7, x, top_)
        else:
            # The sides stop 0.4 um short of the bottom and top taps and
            # are joined to them on Metal1, because taps that meet at a
            # corner put contacts 0.16 um apart at some widths.
            ring = y_dev + group_height + 0.5
            for bottom in (y0, ring):
                place("ptap1", {"w": f"{x - start - 1.4:.3f}u", "l": "1u"},
                      start + 0.7, bottom)
                rect("Metal1", start + 0.8, bottom + 0.1, x - 0.8,
                     bottom + 0.9)
            for side in (start + 0.7, x - 1.7):
                place("ptap1", {"w": "1u", "l": f"{ring - y0 - 1.8:.3f}u"},
                      side, y0 + 1.4)
                for joint in (y0 + 1.0, ring):
                    rect("Metal1", side + 0.08, joint - 0.7, side + 0.92,
                         joint + 0.7)
            top_ = ring + 1.0
        if thick:
            rect("ThickGateOx", thick[0][0] - 0.7, y_dev - 0.62,
                 thick[-1][1] + 0.7, y_dev + group_height + 0.1)
        row_top = max(row_top, top_)
        x += WELL_GAP
    return row_top


def channel(index, bottom, row_lanes):
    """Give every net of the row below its own track, then draw the risers."""
    nets = []
    for _, _, net, _ in row_lanes:
        if net not in nets:
            nets.append(net)
    y = bottom + 0.6
    for net in nets:
        width = WIDE.get(net, TRACK)
        xs = [x for x, _, n, _ in row_lanes if n == net]
        tracks[(index, net)] = [y + width / 2, width, min(xs), max(xs)]
        y += width + 0.4
    for x, width, net, foot in row_lanes:
        track_y, track_width = tracks[(index, net)][:2]
        rect("Metal3", x - width / 2, foot - 0.15, x + width / 2,
             track_y + track_width / 2)
        vias("Via3", x - width / 2, track_y - track_width / 2,
             x + width / 2, track_y + track_width / 2)
    return y + 0.2


# -----------------------------------------------------------------------------
# Build
# -----------------------------------------------------------------------------

def check_floorplan():
    """Every device of the tables is drawn once, with all its fingers."""
    drawn = {}
    for groups in ROWS:
        for _, members in groups:
            for member in members:
                name, fingers = (member, 0) if isinstance(member, str) \
                    else member
                drawn[name] = drawn.get(name, 0) + fingers
    for name, (_, _, fingers, _) in MOS.items():
        if not name.startswith("dummy") and drawn.get(name) != fingers:
            raise SystemExit(f"{name}: {drawn.get(name)} fingers drawn, "
                             f"{fingers} in the table")
    for name, (_, _, length, segments) in RES.items():
        if name not in drawn:
            raise SystemExit(f"{name} is not placed")
        if abs(snap(length / segments) * segments - length) > 1e-6:
            raise SystemExit(f"{name}: {segments} segments off the grid")


def build():
    check_floorplan()
    y = 0.0
    for index, groups in enumerate(ROWS):
        row_lanes = []
        top_ = row(groups, y, row_lanes)
        y = channel(index, top_ + 0.3, row_lanes) + 1.0

    # Metal5 columns join a net's tracks in different channels
    columns = []   # (x1, x2, y1, y2)
    for net in sorted({net for _, net in tracks}):
        used = sorted(c for c, n in tracks if n == net)
        if len(used) < 2:
            continue
        spots = [tracks[(c, net)] for c in used]
        width = max(WIDE.get(net, 0.5), 0.5)
        y1 = spots[0][0] - spots[0][1] / 2
        y2 = spots[-1][0] + spots[-1][1] / 2
        start = statistics.median(s[2] for s in spots)
        for shift in range(400):
            for sign in (1, -1):
                xc = snap(start + sign * shift * 0.5)
                x1, x2 = xc - width / 2, xc + width / 2
                clash = any(x1 < b2 + 0.6 and x2 > b1 - 0.6 and
                            y1 < d2 + 0.6 and y2 > d1 - 0.6
                            for b1, b2, d1, d2 in columns)
                if not clash:
                    break
            if not clash:
                break
        columns.append((x1, x2, y1, y2))
        rect("Metal5", x1, y1, x2, y2)
        for spot in spots:
            vias("Via4", x1, spot[0] - spot[1] / 2, x2, spot[0] + spot[1] / 2)
            spot[2], spot[3] = min(spot[2], x1), max(spot[3], x2)

    # tracks
    for (yc, width, x1, x2) in tracks.values():
        grow = max(0.0, 2.0 - (x2 - x1)) / 2
        rect("Metal4", x1 - 0.6 - grow, yc - width / 2, x2 + 0.6 + grow,
             yc + width / 2)

    # port labels on the first track of each port
    for net in PORTS:
        c = min(c for c, n in tracks if n == net)
        yc, width, x1, x2 = tracks[(c, net)]
        canvas.pin(net, "Metal4", x1, yc - width / 2, x2, yc + width / 2)


if __name__ == "__main__":
    build()
    canvas.write(OUTPUT)
