#!/usr/bin/env python3
# =============================================================================
# dinlo_divider.py          KLayout drawing of the trim divider
# =============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
import sg13  # noqa: E402

OUTPUT = "build/gds/dinlo_divider.gds"

# -----------------------------------------------------------------------------
# Device sizes (um), as in spice/dinlo_divider.spice
# -----------------------------------------------------------------------------

WIDTH = 1.5                # every rhigh of the string
UNIT  = 18.6               # body unit, both legs
PAD   = 3.34               # xpda, xpdb

# xsNNa and xsNNb, code 0 to 30
SEGMENTS = [
    1.580, 1.570, 1.560, 1.555, 1.545, 1.535, 1.530, 1.520,
    1.510, 1.505, 1.495, 1.485, 1.480, 1.470, 1.460, 1.455,
    1.445, 1.440, 1.430, 1.425, 1.415, 1.410, 1.400, 1.395,
    1.385, 1.380, 1.370, 1.365, 1.355, 1.350, 1.345,
]

# name        type      w      l
MOS = {
    "switch":  ("nmosHV",  0.6,  0.45),
    "inv_n":   ("nmosHV",  0.6,  0.45),
    "inv_p":   ("pmosHV",  1.2,  0.40),
}

# -----------------------------------------------------------------------------
# Nets of the string
# -----------------------------------------------------------------------------

UPPER = ["VOUT"] + [f"nt{i:02d}" for i in range(1, 16)] + ["t00"]
LOWER = ["nb00"] + [f"nb{i:02d}" for i in range(1, 16)] + ["VSS"]
TAPS  = [f"t{code:02d}" for code in range(32)]

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------

# Unit array, left to right between one dummy at each end. Both legs have
# their centroid at the middle of the array.
UNIT_ORDER = "ULLU" * 8

# Unit heads where the string leaves the array (position, side)
STRING_ENDS = {
    "VOUT": (31, "bottom"),
    "t00":  (0,  "bottom"),
    "nb00": (30, "bottom"),
    "VSS":  (1,  "bottom"),
}

PITCH     = 2.5            # resistor pitch, both arrays
HEAD      = 0.28           # head centre beyond the body
ROW       = 3.6            # tree row pitch
BUS_LOW   = 1.3            # TRIMnB bus above a row's devices
BUS_HIGH  = 2.0            # TRIMn bus
TAP_X0    = 10.0           # x of t00 and of the first switch
RAIL_X    = 0.0            # VSS rail at the left edge

# Tree rows from the bottom: bit 4 first, bit 0 under the taps
ROW_Y     = {bit: 3.0 + (4 - bit) * ROW for bit in range(5)}
STRIP_LOW = 0.0                            # substrate ties under the tree
STRIP_MID = ROW_Y[0] + 3.3                 # between tree and tap strips
TAP_Y     = STRIP_MID + 4.5                # bottom of the tap strips
STRIP_TOP = TAP_Y + 3.0                    # between tap strips and units
UNIT_Y    = TAP_Y + 5.5                    # bottom of the units

canvas = sg13.Canvas("dinlo_divider")


# -----------------------------------------------------------------------------
# Primitives
# -----------------------------------------------------------------------------

def via1(x, y):
    x, y = sg13.snap(x), sg13.snap(y)
    canvas.vias("Via1", x - 0.15, y - 0.13, x + 0.15, y + 0.13)


def stack(x, y):
    canvas.stack(["Via1", "Via2"], x, y, 0.3)


def rhigh(x, y, length):
    canvas.place("rhigh", {"w": f"{WIDTH}u", "l": f"{length:.3f}u",
                           "b": "0"}, x, y)
    centre = x + WIDTH / 2
    return {"bottom": (centre, y - HEAD), "top": (centre, y + length + HEAD)}


def head_box(centre, y):
    return [centre - 0.73, y - 0.13, centre + 0.73, y + 0.13]


def mos(name, x, y):
    kind, width, length = MOS[name]
    canvas.place(kind, {"w": f"{width}u", "l": f"{length}u", "ng": "1"},
                 x, y)


def gate(x, y, name, height):
    """Poly from the gate up to a contact under the bus at that height."""
    _, width, length = MOS[name]
    g, yc = x + 0.34 + length / 2, y + height
    canvas.rect("GatPoly", x + 0.34, y + width + 0.18, x + 0.34 + length,
                yc + 0.15)
    canvas.rect("Cont", g - 0.08, yc - 0.08, g + 0.08, yc + 0.08)
    canvas.rect("Metal1", g - 0.13, yc - 0.2, g + 0.13, yc + 0.2)
    canvas.rect("Metal2", g - 0.13, yc - 0.28, g + 0.13, yc + 0.28)
    for via in ("Via1", "Via2"):
        canvas.rect(via, g - 0.095, yc - 0.095, g + 0.095, yc + 0.095)
    return g


def strip(x1, x2, y):
    canvas.place("ptap1", {"w": f"{x2 - x1:.3f}u", "l": "1u"}, x1, y)


# -----------------------------------------------------------------------------
# Unit array
# -----------------------------------------------------------------------------

def unit_array():
    """Both legs' units, each leg's heads joined along the array's edges."""
    left = TAP_X0 - PITCH - WIDTH / 2
    heads, nets = {}, {}
    for position in range(-1, len(UNIT_ORDER) + 1):
        heads[position] = rhigh(left + (position + 1) * PITCH, UNIT_Y, UNIT)

    # series chains
    for kind, nodes in (("U", UPPER), ("L", LOWER)):
        positions = [p for p, c in enumerate(UNIT_ORDER) if c == kind][::-1]
        for i, position in enumerate(positions):
            first, second = ("bottom", "top") if i % 2 == 0 \
                else ("top", "bottom")
            nets.setdefault(nodes[i], []).append((position, first))
            nets.setdefault(nodes[i + 1], []).append((position, second))

    # links and hops
    for net, ends in nets.items():
        if len(ends) != 2:
            continue
        (p1, side), (p2, _) = sorted(ends)
        (x1, y), (x2, _) = heads[p1][side], heads[p2][side]
        if p2 - p1 == 1:
            canvas.rect("Metal1", x1 - 0.73, y - 0.13, x2 + 0.73, y + 0.13)
        else:
            via1(x1, y)
            via1(x2, y)
            canvas.rect("Metal2", x1 - 0.15, y - 0.145, x2 + 0.15, y + 0.145)

    # dummies tied to the substrate strip below
    for position, outer in ((-1, -1), (len(UNIT_ORDER), 1)):
        centre = heads[position]["top"][0]
        column = centre + outer * 1.2
        for side in ("bottom", "top"):
            y = heads[position][side][1]
            canvas.rect("Metal1", centre, y - 0.13, column, y + 0.13)
        canvas.rect("Metal1", column - 0.15, STRIP_TOP + 0.5, column + 0.15,
                    heads[position]["top"][1] + 0.13)
    return {net: heads[p][side] for net, (p, side) in STRING_ENDS.items()}


# -----------------------------------------------------------------------------
# Tap strips
# -----------------------------------------------------------------------------

def tap_array():
    """Segment strips in pairs, every tap a bar across four heads."""
    nodes = TAPS + ["nb00"]
    rows = [(None, SEGMENTS[0], TAP_Y)]
    for code, length in enumerate(SEGMENTS):
        rows += [(code, length, TAP_Y)] * 2
    pad_y = TAP_Y + SEGMENTS[-1] - PAD       # tops level with segment 30
    rows += [(31, PAD, pad_y)] * 2 + [(None, PAD, pad_y)]

    bars = {}
    for index, (code, length, y) in enumerate(rows):
        heads = rhigh(TAP_X0 - 2.0 + index * PITCH, y, length)
        if code is None:
            centre = heads["top"][0]
            canvas.rect("Metal1", centre - 0.4, heads["top"][1],
                        centre + 0.4, STRIP_TOP + 0.5)
            canvas.rect("Metal1", centre - 0.4, STRIP_MID + 0.5,
                        centre + 0.4, heads["bottom"][1])
            continue
        low, high = nodes[code], nodes[code + 1]
        if code % 2:
            low, high = high, low
        for net, side in ((low, "bottom"), (high, "top")):
            box = head_box(*heads[side])
            old = bars.setdefault(net, box)
            bars[net] = [min(old[0], box[0]), min(old[1], box[1]),
                         max(old[2], box[2]), max(old[3], box[3])]

    # tap vias between the strip pairs
    taps = {}
    for code, net in enumerate(TAPS):
        x = TAP_X0 + code * 2 * PITCH
        box = bars[net]
        y = sg13.snap((box[1] + box[3]) / 2)
        bars[net] = [min(box[0], x - 0.15), box[1], max(box[2], x + 0.15),
                     box[3]]
        via1(x, y)
        taps[net] = (x, y)
    for x1, y1, x2, y2 in bars.values():
        canvas.rect("Metal1", x1, y1, x2, y2)

    box = bars["nb00"]
    taps["nb00"] = ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    taps["right"] = TAP_X0 - 2.0 + len(rows) * PITCH
    return taps


# -----------------------------------------------------------------------------
# Selection tree
# -----------------------------------------------------------------------------

def tree(inputs):
    """Five rows of switch pairs, each pair's output feeding the row below."""
    gate_x = {}
    for bit in range(5):
        y = ROW_Y[bit]
        outputs = []
        gate_x[bit] = {BUS_LOW: [], BUS_HIGH: []}
        left_gate, right_gate = BUS_LOW, BUS_HIGH
        for pair in range(len(inputs) // 2):
            (a, top_a), (b, top_b) = inputs[2 * pair], inputs[2 * pair + 1]
            mos("switch", a, y)
            mos("switch", b - 1.13, y)

            # drains
            canvas.rect("Metal1", a - 0.15, y + 0.07, a + 0.23, y + 0.53)
            canvas.rect("Metal1", b - 0.23, y + 0.07, b + 0.15, y + 0.53)
            for x, top in ((a, top_a), (b, top_b)):
                via1(x, y + 0.3)
                canvas.rect("Metal2", x - 0.15, y + 0.15, x + 0.15, top)

            # sources and output
            centre = (a + b) / 2
            canvas.rect("Metal1", a + 0.9, y + 0.07, b - 0.9, y + 0.53)
            via1(centre, y + 0.3)
            outputs.append((centre, y + 0.3))

            gate_x[bit][left_gate].append(gate(a, y, "switch", left_gate))
            gate_x[bit][right_gate].append(
                gate(b - 1.13, y, "switch", right_gate))
        inputs = outputs

    # TAP leaves the last pair downwards
    x, y = inputs[0]
    canvas.rect("Metal2", x - 0.15, -1.0, x + 0.15, y)
    canvas.pin("TAP", "Metal2", x - 0.15, -1.0, x + 0.15, -0.4)
    return gate_x


# -----------------------------------------------------------------------------
# Complement drivers
# -----------------------------------------------------------------------------

def drivers(gate_x, rail):
    """One inverter at the left end of each row, PMOS in a VIN well."""
    n_x = rail + 1.8
    p_x = n_x + 3.13
    well_x = p_x + 1.9
    for bit in range(5):
        y = ROW_Y[bit]
        mos("inv_n", n_x, y)
        mos("inv_p", p_x, y)
        canvas.rect("Metal1", rail, y + 0.07, n_x + 0.23, y + 0.53)
        canvas.rect("Metal1", n_x + 0.9, y + 0.07, p_x + 0.23, y + 0.53)
        canvas.rect("Metal1", p_x + 0.85, y + 0.3, well_x + 0.5, y + 0.9)

        # output up to the low bus
        out = n_x + 1.73
        via1(out, y + 0.3)
        canvas.rect("Metal2", out - 0.15, y + 0.15, out + 0.15,
                    y + BUS_LOW + 0.28)
        canvas.rect("Via2", out - 0.095, y + BUS_LOW - 0.095, out + 0.095,
                    y + BUS_LOW + 0.095)
        gate(n_x, y, "inv_n", BUS_HIGH)
        gate(p_x, y, "inv_p", BUS_HIGH)

        # buses
        for height, start in ((BUS_LOW, out), (BUS_HIGH, rail)):
            end = max(gate_x[bit][height])
            canvas.rect("Metal3", start - 0.15, y + height - 0.15, end + 0.15,
                        y + height + 0.15)
        canvas.pin(f"TRIM{bit}", "Metal3", rail, y + BUS_HIGH - 0.15,
                   rail + 0.6, y + BUS_HIGH + 0.15)

    # VIN well and its tie
    bottom, top = ROW_Y[4] - 0.1, ROW_Y[0] + 1.3
    canvas.place("ntap1", {"w": "1u", "l": f"{top - bottom:.3f}u"},
                 well_x, bottom)
    canvas.rect("Metal1", well_x + 0.08, bottom + 0.03, well_x + 0.92,
                top - 0.03)
    canvas.rect("NWell", p_x - 0.8, ROW_Y[4] - 0.9, well_x + 1.8,
                ROW_Y[0] + 2.5)
    canvas.pin("VIN", "Metal1", well_x + 0.1, bottom + 0.1, well_x + 0.9,
               top - 0.1)
    return n_x


# -----------------------------------------------------------------------------
# Build
# -----------------------------------------------------------------------------

def build():
    ends = unit_array()
    taps = tap_array()
    right = taps["right"] + 1.0

    # taps straight down to the first row, t00 from the units as well
    x, y = ends["t00"]
    via1(x, y)
    gate_x = tree([(x, y)] + [taps[net] for net in TAPS[1:]])
    n_x = drivers(gate_x, RAIL_X)

    # thick oxide over tree and drivers
    canvas.rect("ThickGateOx", n_x - 0.7, ROW_Y[4] - 0.62,
                max(gate_x[0][BUS_HIGH]) + 1.4, ROW_Y[0] + 2.3)

    # substrate ties and the VSS rail
    for y in (STRIP_LOW, STRIP_MID, STRIP_TOP):
        strip(RAIL_X, right, y)
    canvas.rect("Metal1", RAIL_X, STRIP_LOW, RAIL_X + 0.6, STRIP_TOP + 1.0)
    canvas.pin("VSS", "Metal1", RAIL_X, STRIP_LOW + 1.5, RAIL_X + 0.6,
               STRIP_MID - 0.5)
    x, y = ends["VSS"]
    canvas.rect("Metal1", x - 0.4, STRIP_TOP + 0.5, x + 0.4, y)

    # lower leg down to the evening strips
    x, y = ends["nb00"]
    pad_x, pad_y = taps["nb00"]
    stack(x, y)
    stack(pad_x, pad_y)
    lane = STRIP_TOP + 0.5
    canvas.rect("Metal3", x - 0.15, lane - 0.15, x + 0.15, y)
    canvas.rect("Metal3", x - 0.15, lane - 0.15, pad_x + 0.15, lane + 0.15)
    canvas.rect("Metal3", pad_x - 0.15, pad_y, pad_x + 0.15, lane)

    # VOUT out to the right
    x, y = ends["VOUT"]
    stack(x, y)
    canvas.rect("Metal3", x - 0.15, y - 0.15, x + 4.0, y + 0.15)
    canvas.pin("VOUT", "Metal3", x + 3.0, y - 0.15, x + 4.0, y + 0.15)


if __name__ == "__main__":
    build()
    canvas.write(OUTPUT)
