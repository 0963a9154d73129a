#!/usr/bin/env python3
# =============================================================================
# dinlo.py                  KLayout drawing of the Dinlo hard macro
# =============================================================================

# The four drawn leaves placed as instances, every wire between them, the
# power and the pins, and the LEF abstract of the whole macro.
#
# Floorplan (um, the macro's own coordinates):
#
#   +---------------+ +-----------------------+
#   | EA            | | ring                  |
#   +---------------+ | +-------------------+ |
#   | channel 2     |V| | core              | |
#   +---------------+c| |                   | |
#   | bias          |h| |                   | |
#   +---------------+ | |                   | |
#   | channel 1     | | +-------------------+ |
#   +---------------+ +-----------------------+
#   | divider       |
#   +---------------+-------------------------+
#   | bottom channel                          |
#   +-- pins on TopMetal2 along the bottom ---+
#
# Each leaf's port is a Metal4 track inside the leaf. A Metal5 exit leaves
# it by Via4 and runs straight to the leaf's edge, at a place where the leaf
# has no Metal5 of its own, and ends on its net's Metal4 track in a channel.
# Metal5 columns in the vertical channel (Vch) join the channels. Metal4
# runs along x and Metal5 along y, so nets cross freely.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db

import sg13

OUTPUT = "build/gds/dinlo.gds"
LEF    = "build/lef/dinlo.lef"
LEAVES = ["dinlo_bias", "dinlo_ea", "dinlo_core", "dinlo_divider"]

canvas = sg13.Canvas("dinlo")
rect, vias = canvas.rect, canvas.vias

# -----------------------------------------------------------------------------
# Placement (lower-left of each leaf's own origin)
# -----------------------------------------------------------------------------

XL = 8.0                       # left margin, holds the five TRIM columns
PLACE = {
    "dinlo_divider": (XL + 0.15, 26.0),    # bottom edge (-1.0) at y = 25
    "dinlo_bias":    (XL + 0.10, 81.03),   # above channel 1
    "dinlo_ea":      (XL + 0.60, 159.03),  # above channel 2
    "dinlo_core":    (204.60, 25.70),      # bottom edge (-0.7) at y = 25
}

# -----------------------------------------------------------------------------
# Exits: (net, x1, x2 in the leaf, y of the port track's centre, "up" or
# "down", Metal4 track height). x is chosen where the leaf has no Metal5
# over the run to its edge.
# -----------------------------------------------------------------------------

EXITS = {
    "dinlo_core": [
        # IMAXM5 2 mA/um at 105 C (SG13G2 Process Specification, 2.15):
        # 3 um of Metal5 carries 6 mA, and the 5 mA of the load passes here.
        # Each leaves beside the core's own Metal5 column of its net, so
        # the pass current does not run along the 2 um port track.
        ("VOUT",    29.15,  32.15,  78.00, "down", 2.0),
        ("VIN",     40.00,  43.00,  47.00, "down", 3.0),
        ("VSS",     19.75,  20.75,  36.90, "down", 1.0),
        ("IBN_FVF",  8.00,   8.50,  75.05, "down", 0.3),
        ("IBN_SH",  52.00,  52.50,  38.65, "down", 0.3),
        ("EN",      63.90,  64.40,  44.95, "down", 0.3),
        ("IBP_FVF", 66.60,  67.10, 132.05, "down", 0.3),
        ("VSENSE",  95.75,  96.25,  80.95, "down", 0.3),
        ("VCTRL",  100.00, 100.50,  53.95, "down", 0.3),
    ],
    "dinlo_ea": [
        ("INP",     12.00,  12.50,  62.505, "down", 0.3),
        ("INN",     37.50,  38.00,  65.305, "down", 0.3),
        ("VIN",     46.25,  47.25,  43.255, "down", 1.0),
        ("IBN",     54.00,  54.50,  37.305, "down", 0.3),
        ("OUT",     64.50,  65.00,  40.105, "down", 0.3),
        ("ENB",     70.00,  70.50,  45.005, "down", 0.3),
        ("IBP",     95.00,  95.50,  92.605, "down", 0.3),
        ("VSS",    100.00, 101.00,  10.50,  "down", 1.0),
    ],
    "dinlo_bias": [
        ("ENB",      6.50,   7.00,  43.25, "up",   0.3),
        ("VIN",     40.00,  41.00,  46.90, "up",   2.0),
        ("IBP_EA",  75.25,  75.75,  28.65, "up",   0.3),
        ("IBN_EA",  86.75,  87.25,  51.95, "up",   0.3),
        ("IBN_FVF", 93.25,  93.75,  52.65, "up",   0.3),
        ("IBN_SH", 101.75, 102.25,  53.35, "up",   0.3),
        ("EN",       2.35,   2.75,  41.15, "down", 0.3),
        ("IBP_FVF", 96.00,  96.50,  30.05, "down", 0.3),
        ("VSS",     50.00,  51.00,  23.40, "down", 1.0),
    ],
}
# The core joins the pass device's VOUT track above its top row to its port
# track by a Metal5 column 2 um wide, which IMAXM5 rates at 4 mA. Metal5
# drawn beside it doubles it to 4 um (8 mA), with Via4 onto the upper track
# (IMAXVIA4 0.4 mA a via). Its VIN column is 3 um (6 mA) of its own.
# (x1, x2, y1, y2 of the column's new half, y1 and y2 of the upper track,
# in the core)
COLUMN_WIDENING = {
    "VOUT": (25.15, 27.15,  77.00, 130.10, 128.10, 130.10),
}

# the leaf's port name against the macro's net
NET = {("dinlo_ea", "INP"): "VREF", ("dinlo_ea", "INN"): "FB",
       ("dinlo_ea", "OUT"): "VCTRL", ("dinlo_ea", "IBN"): "IBN_EA",
       ("dinlo_ea", "IBP"): "IBP_EA"}

# -----------------------------------------------------------------------------
# Channels: Metal4 track centre of each net (0.5 um wide unless given)
# -----------------------------------------------------------------------------

CH1 = {"VSS": 77.5, "IBP_FVF": 78.5, "EN": 79.5}
CH2 = {"VSS": 148.5, "VIN": 149.5, "IBN_SH": 150.5, "IBN_FVF": 151.5,
       "IBP_EA": 152.5, "IBN_EA": 153.5, "ENB": 154.5, "VCTRL": 155.5,
       "FB": 156.5, "VREF": 157.5}
BOTTOM = {"VSS": 21.0, "VIN": 19.5, "VOUT": 18.0, "FB": 17.0, "VCTRL": 16.0,
          "IBN_FVF": 15.0, "IBN_SH": 14.0, "IBP_FVF": 13.0, "EN": 12.0,
          "VREF": 11.0, "TRIM0": 10.0, "TRIM1": 9.0, "TRIM2": 8.0,
          "TRIM3": 7.0, "TRIM4": 6.0}
WIDE = {"VSS": 1.0, "VIN": 1.0}     # bottom channel only


def width(table, net):
    return WIDE.get(net, 0.5) if table is BOTTOM else 0.5

# Metal5 columns of the vertical channel, between the left column (right
# edge 182.2) and the ring around the core
VCH = {"EN": 186.0, "IBP_FVF": 187.5, "VSS": 189.0, "VIN": 190.5,
       "VREF": 192.0, "FB": 193.5, "VCTRL": 195.0, "IBN_FVF": 196.5,
       "IBN_SH": 198.0}

# -----------------------------------------------------------------------------
# Pins along the bottom edge, on TopMetal2 (x of each pin's centre). VOUT,
# VSENSE and VIN sit under the core's exits; the others under the divider.
# -----------------------------------------------------------------------------

PIN_X = {"TRIM4": 22.0, "TRIM3": 32.0, "TRIM2": 42.0, "TRIM1": 52.0,
         "TRIM0": 62.0, "VREF": 72.0, "EN": 82.0, "VSS": 120.0,
         "VOUT": 204.6 + 30.65, "VSENSE": 204.6 + 96.0, "VIN": 204.6 + 41.5}
PIN_SIZE = 4.0                 # TopMetal2, TM2.a 2.0 um at least
PORTS = ["VIN", "VSS", "VOUT", "VSENSE", "VREF", "EN",
         "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0"]

# the track spans, grown as wires land on them
spans = {}


def track(channel, net, x):
    """Note that a wire lands on a net's track at x."""
    key = (channel, net)
    lo, hi = spans.get(key, (x, x))
    spans[key] = (min(lo, x), max(hi, x))


def land(channel, table, net, x1, x2):
    """Via4 from a Metal5 wire onto its net's track."""
    y, w = table[net], width(table, net)
    vias("Via4", x1, y - w / 2, x2, y + w / 2)
    track(channel, net, x1)
    track(channel, net, x2)


def riser(channel, table, net, x1, x2, y):
    """Metal5 from y across its net's track in a channel, landed on it."""
    yt, w = table[net], width(table, net)
    end = yt - w / 2 if y > yt else yt + w / 2
    rect("Metal5", x1, min(y, end), x2, max(y, end))
    land(channel, table, net, x1, x2)


# -----------------------------------------------------------------------------
# Leaves
# -----------------------------------------------------------------------------

def leaves():
    options = db.LoadLayoutOptions()
    options.cell_conflict_resolution = db.LoadLayoutOptions.RenameCell
    layout = canvas.layout
    for name in LEAVES:
        layout.read(f"build/gds/{name}.gds", options)
        cell = layout.cell(name)
        x, y = PLACE[name]
        canvas.top.insert(db.DCellInstArray(cell.cell_index(),
                                            db.DTrans(x, y)))


# -----------------------------------------------------------------------------
# Exits of the bias, the EA and the core
# -----------------------------------------------------------------------------

def exits():
    for name, rows in EXITS.items():
        x0, y0 = PLACE[name]
        for port, x1, x2, yt, way, height in rows:
            net = NET.get((name, port), port)
            x1, x2, yt = x0 + x1, x0 + x2, y0 + yt
            vias("Via4", x1, yt - height / 2, x2, yt + height / 2)
            if way == "up" or name == "dinlo_ea":  # into channel 2
                riser("ch2", CH2, net, x1, x2, yt)
            elif name == "dinlo_bias":             # bias into channel 1
                riser("ch1", CH1, net, x1, x2, yt)
            elif net in ("VOUT", "VIN", "VSENSE"):
                # straight down to the pin; VOUT and VIN also feed the
                # bottom tracks of the divider and the other leaves
                rect("Metal5", x1, 0.5, x2, yt)
                if net in BOTTOM:
                    land("bottom", BOTTOM, net, x1, x2)
            else:                                  # core into the bottom
                riser("bottom", BOTTOM, net, x1, x2, yt)


def widen_columns():
    x0, y0 = PLACE["dinlo_core"]
    for net, (x1, x2, y1, y2, t1, t2) in COLUMN_WIDENING.items():
        rect("Metal5", x0 + x1, y0 + y1, x0 + x2, y0 + y2)
        vias("Via4", x0 + x1, y0 + t1, x0 + x2, y0 + t2)


# -----------------------------------------------------------------------------
# Divider: its ports are on Metal1 to Metal3 at its edges
# -----------------------------------------------------------------------------

def divider():
    x0, y0 = PLACE["dinlo_divider"]

    # VOUT: the pin strip on Metal3 up to Metal5 and down to the bottom
    x1, x2 = x0 + 89.6, x0 + 90.1
    yv = y0 + 30.42
    vias("Via3", x1 - 0.2, yv - 0.15, x2 + 0.2, yv + 0.15)
    vias("Via4", x1 - 0.2, yv - 0.15, x2 + 0.2, yv + 0.15)
    riser("bottom", BOTTOM, "VOUT", x1, x2, yv + 0.15)

    # VIN: the n-well tie's Metal1 up a free spot to Metal5, then down
    xc, yc = x0 + 6.75, y0 + 6.3
    for via in ("Via1", "Via2", "Via3", "Via4"):
        vias(via, xc - 0.3, yc - 0.3, xc + 0.3, yc + 0.3)
    riser("bottom", BOTTOM, "VIN", xc - 0.3, xc + 0.3, yc + 0.3)

    # VSS: the substrate rail along the bottom edge
    xc, yc = x0 + 150.0, y0 + 0.5
    for via in ("Via1", "Via2", "Via3", "Via4"):
        vias(via, xc - 0.5, yc - 0.4, xc + 0.5, yc + 0.4)
    riser("bottom", BOTTOM, "VSS", xc - 0.5, xc + 0.5, yc + 0.4)

    # TAP (FB): its Metal2 pin on the bottom edge, down to the FB track
    xc = x0 + 87.5
    rect("Metal2", xc - 0.15, BOTTOM["FB"] - 0.3, xc + 0.15, y0 - 0.4)
    for via in ("Via2", "Via3"):
        vias(via, xc - 0.3, BOTTOM["FB"] - 0.25, xc + 0.3,
             BOTTOM["FB"] + 0.25)
    track("bottom", "FB", xc - 0.3)
    track("bottom", "FB", xc + 0.3)

    # TRIM: the Metal3 lines leave the left edge to a column each
    for bit, y in [(0, 19.40), (1, 15.80), (2, 12.20), (3, 8.60),
                   (4, 5.00)]:
        net, xc, yc = f"TRIM{bit}", 1.25 + 1.2 * bit, y0 + y
        rect("Metal3", xc - 0.3, yc - 0.15, x0, yc + 0.15)
        for via in ("Via3", "Via4"):
            vias(via, xc - 0.3, yc - 0.15, xc + 0.3, yc + 0.15)
        riser("bottom", BOTTOM, net, xc - 0.25, xc + 0.25, yc + 0.15)


# -----------------------------------------------------------------------------
# Vertical channel and tracks
# -----------------------------------------------------------------------------

def columns():
    for net, xc in VCH.items():
        w = 0.5
        ends = [(name, table) for name, table in
                (("bottom", BOTTOM), ("ch1", CH1), ("ch2", CH2))
                if net in table]
        ys = [table[net] for _, table in ends]
        rect("Metal5", xc - w / 2, min(ys) - 0.5, xc + w / 2, max(ys) + 0.25)
        for name, table in ends:
            land(name, table, net, xc - w / 2, xc + w / 2)


def tracks():
    tables = {"bottom": BOTTOM, "ch1": CH1, "ch2": CH2}
    for (channel, net), (x1, x2) in spans.items():
        y, w = tables[channel][net], width(tables[channel], net)
        rect("Metal4", x1 - 0.3, y - w / 2, x2 + 0.3, y + w / 2)


# -----------------------------------------------------------------------------
# Pins: a stack from Metal5 to TopMetal2
# -----------------------------------------------------------------------------

def pins():
    for net in PORTS:
        xc = PIN_X[net]
        half = PIN_SIZE / 2
        power = net in ("VIN", "VOUT")
        # TopVia1: 0.42 um, 0.42 apart, 0.1 in Metal5 and 0.42 in TopMetal1;
        # IMAXTV1 1.4 mA a via, so six carry the 5 mA of VIN and VOUT
        cols = 3 if power else 1
        for i in range(cols):
            for j in range(2 if power else 1):
                vx = xc - (cols - 1) * 0.42 + i * 0.84
                vy = 1.4 + j * 0.84
                rect("TopVia1", vx - 0.21, vy - 0.21, vx + 0.21, vy + 0.21)
        wide = 1.5 if power else 0.6
        rect("Metal5", xc - wide, 0.5, xc + wide, 3.5)
        rect("TopMetal1", xc - half + 0.3, 0.3, xc + half - 0.3, 3.7)
        # TopVia2: 0.9 um, 0.5 in TopMetal1 and TopMetal2, IMAXTV2 10 mA
        rect("TopVia2", xc - 0.45, 1.55, xc + 0.45, 2.45)
        rect("TopMetal2", xc - half, 0.0, xc + half, PIN_SIZE)
        canvas.pin(net, "TopMetal2", xc - half, 0.0, xc + half, PIN_SIZE)
        if net not in ("VIN", "VOUT", "VSENSE"):
            riser("bottom", BOTTOM, net, xc - 0.3, xc + 0.3, 3.0)


# -----------------------------------------------------------------------------
# Substrate ring around the core, tied to VSS
# -----------------------------------------------------------------------------

RING = (201.6, 22.4, 387.6, 369.6)     # outer edges, 1 um of p-tap


def ring():
    x1, y1, x2, y2 = RING
    place = canvas.place
    # The sides stop 0.4 um short of the bottom and top taps and are joined
    # to them on Metal1, as in the bias's rings.
    for bottom in (y1, y2 - 1.0):
        place("ptap1", {"w": f"{x2 - x1:.3f}u", "l": "1u"}, x1, bottom)
        rect("Metal1", x1 + 0.1, bottom + 0.1, x2 - 0.1, bottom + 0.9)
    for side in (x1, x2 - 1.0):
        place("ptap1", {"w": "1u", "l": f"{y2 - y1 - 2.8:.3f}u"},
              side, y1 + 1.4)
        for joint in (y1 + 1.0, y2 - 1.0):
            rect("Metal1", side + 0.08, joint - 0.7, side + 0.92,
                 joint + 0.7)
    # tie: Metal1 of the bottom tap up to Metal4 and down to the VSS track
    xc = 232.0
    for via in ("Via1", "Via2", "Via3"):
        vias(via, xc - 1.0, y1 + 0.2, xc + 1.0, y1 + 0.8)
    rect("Metal4", xc - 1.0, BOTTOM["VSS"], xc + 1.0, y1 + 0.8)
    track("bottom", "VSS", xc - 1.0)
    track("bottom", "VSS", xc + 1.0)


# -----------------------------------------------------------------------------
# LEF abstract
# -----------------------------------------------------------------------------

LEF_USE = {"VIN": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND"),
           "VOUT": ("OUTPUT", "POWER")}
OBS_LAYERS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


def lef(width, height):
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             "MACRO dinlo", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;",
             f"  SIZE {width:.3f} BY {height:.3f} ;"]
    for net in PORTS:
        direction, use = LEF_USE.get(net, ("INPUT", "SIGNAL"))
        if net == "VSENSE":
            direction = "INPUT"
        xc, half = PIN_X[net], PIN_SIZE / 2
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;",
                  f"    USE {use} ;", "    PORT", "      LAYER TopMetal2 ;",
                  f"        RECT {xc - half:.3f} 0.000 {xc + half:.3f} "
                  f"{PIN_SIZE:.3f} ;", "    END", f"  END {net}"]
    # every other metal of the macro lies under one obstruction a layer
    lines.append("  OBS")
    for layer in OBS_LAYERS:
        lines += [f"    LAYER {layer} ;",
                  f"      RECT 0.000 0.000 {width:.3f} {height:.3f} ;"]
    lines += ["  END", "END dinlo", "", "END LIBRARY", ""]
    os.makedirs(os.path.dirname(LEF), exist_ok=True)
    with open(LEF, "w") as handle:
        handle.write("\n".join(lines))


def build():
    leaves()
    exits()
    widen_columns()
    divider()
    columns()
    ring()
    pins()
    tracks()
    box = canvas.top.dbbox()
    width, height = sg13.snap(box.right + 1.0), sg13.snap(box.top + 1.0)
    lef(width, height)


if __name__ == "__main__":
    build()
    canvas.write(OUTPUT)
