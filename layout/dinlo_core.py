#!/usr/bin/env python3
# =============================================================================
# dinlo_core.py             KLayout drawing of the Dinlo core
# =============================================================================

import os
import statistics
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import sg13

OUTPUT = "build/gds/dinlo_core.gds"

# -----------------------------------------------------------------------------
# Device sizes (um), as in spice/dinlo_shift.spice and spice/dinlo_fvf.spice
# -----------------------------------------------------------------------------

# name        type      w/finger  fingers  l
MOS = {
    "s_mnd":   ("nmosHV",  8.0,   2,  4.00),
    "s_mndc":  ("nmosHV",  8.0,   1,  1.00),
    "s_mnp":   ("nmosHV",  8.0,   2,  4.00),
    "s_mnpc":  ("nmosHV",  8.0,   1,  1.00),
    "s_mnc":   ("nmosHV",  8.0,   1,  1.00),
    "s_mnb":   ("nmosHV",  8.0,   1,  2.00),
    "s_mns1":  ("nmosHV",  8.0,   2,  4.00),
    "s_mns2":  ("nmosHV",  8.0,   2,  4.00),
    "s_mnsc":  ("nmosHV", 16.0,   1,  1.00),
    "s_mnen":  ("nmosHV",  4.0,   1,  0.45),
    "s_mst":   ("nmosHV",  2.0,   1,  4.00),
    "s_mpd":   ("pmosHV",  8.0,   2,  2.00),
    "s_mpdc":  ("pmosHV",  8.0,   1,  1.00),
    "s_mpn":   ("pmosHV",  8.0,   1,  1.00),
    "s_mpc":   ("pmosHV",  8.0,   1,  1.00),
    "s_mps1":  ("pmosHV",  8.0,   2,  2.00),
    "s_mps2":  ("pmosHV",  8.0,   2,  2.00),
    "s_mpsc":  ("pmosHV", 16.0,   1,  1.00),
    "s_mls":   ("pmosHV",  8.0,   1,  0.45),
    "f_mnd":   ("nmosHV",  4.0,   1,  1.00),
    "f_m2r":   ("nmosHV",  2.0,   1,  0.45),
    "f_mnc":   ("nmosHV",  4.0,   1,  1.00),
    "f_mb":    ("nmosHV", 10.0,  20,  1.00),
    "f_m2":    ("nmosHV", 10.0,   2,  0.45),
    "f_mnd2":  ("nmosHV",  2.0,   1,  0.50),
    "f_mni":   ("nmosHV",  2.0,   3,  0.50),
    "f_mrs":   ("nmosHV",  5.5,   1,  2.00),
    "f_md":    ("nmosHV",  2.0,   1,  0.45),
    "f_mpd1":  ("nmosHV",  5.3,   2,  0.60),
    "f_mxd":   ("nmosHV",  2.0,   1,  0.45),
    "f_mxc":   ("nmosHV", 10.0,   8,  0.45),
    "f_mxu":   ("nmosHV",  4.0,   1,  0.45),
    "f_mpd":   ("pmosHV",  8.0,   1,  1.00),
    "f_mpb":   ("pmosHV",  8.0,   1,  1.00),
    "f_mpc":   ("pmosHV",  8.0,   1,  1.00),
    "f_mup":   ("pmosHV", 10.0,   8,  1.00),
    "f_mupc":  ("pmosHV", 10.0,   8,  1.00),
    "f_mp":    ("pmosHV", 10.0,  60,  0.40),
    "f_mz":    ("pmosHV",  3.0,   1,  0.45),
    "f_men":   ("pmosHV",  2.0,   1,  0.45),
    "f_mud":   ("pmosHV",  5.0,   1,  0.45),
    "f_mpu":   ("pmosHV", 10.0,   2,  0.45),
    "f_m1":    ("pmosHV",  8.0,  20,  0.45),
    "f_m1b":   ("pmosHV",  8.0,   2,  0.45),
    "f_mcd":   ("pmosHV",  8.0,   1,  1.00),
    "f_msh":   ("pmosHV",  8.0,   4,  1.00),
    "f_mr1":   ("pmosHV",  8.0,   1,  1.00),
    "f_mcg":   ("pmosHV",  8.0,   1,  0.45),
    "f_mr2":   ("pmosHV",  8.0,   2,  0.45),
    "dummy":   ("pmosHV",  8.0,   1,  0.45),
    "dummy_h": ("pmosHV",  8.0,   1,  1.00),
}

# Long resistors are drawn as equal straight segments in series.
# name        type      w      l      segments
RES = {
    "s_rnc":   ("rhigh",  0.5,   54.0,   2),
    "s_rpc":   ("rhigh",  0.5,   54.0,   2),
    "f_rx":    ("rhigh",  0.5,  108.0,   4),
    "f_rpc":   ("rhigh",  0.5,   36.0,   2),
    "f_rgb":   ("rhigh",  0.5,  360.0,  12),
    "f_rf":    ("rhigh",  0.5,  360.0,  12),
    "f_rd":    ("rppd",   0.5,   26.0,   2),
    "f_rz":    ("rppd",   2.0,  154.0,   7),
}

# name        plate side
MIM = {
    "f_cz1":   70.5,
    "f_cz2":   70.5,
    "f_cz3":   70.5,
    "f_cz4":   70.5,
    "s_cvg":   45.0,
    "f_cgb":   26.0,
    "f_cf":    37.0,
    "f_cbh":   18.0,
    "f_cd":    16.0,
}

# -----------------------------------------------------------------------------
# Connections (drain, gate, source, bulk; resistor ends; MIM top, bottom)
# -----------------------------------------------------------------------------

NETS = {
    "s_mnd":   ("s.ND",     "IBN_SH",   "VSS",      "VSS"),
    "s_mndc":  ("IBN_SH",   "s.VBNC",   "s.ND",     "VSS"),
    "s_mnp":   ("s.NP",     "IBN_SH",   "VSS",      "VSS"),
    "s_mnpc":  ("s.VBP",    "s.VBNC",   "s.NP",     "VSS"),
    "s_mnc":   ("s.VBNC",   "s.VBNC",   "s.NCR",    "VSS"),
    "s_mnb":   ("s.VBPC",   "IBN_SH",   "VSS",      "VSS"),
    "s_mns1":  ("s.NS",     "IBN_SH",   "VSS",      "VSS"),
    "s_mns2":  ("s.NS",     "IBN_SH",   "VSS",      "VSS"),
    "s_mnsc":  ("VG",       "s.VBNC",   "s.NS",     "VSS"),
    "s_mnen":  ("s.NCS",    "EN",       "VSS",      "VSS"),
    "s_mst":   ("VIN",      "IBN_SH",   "s.VBNC",   "VSS"),
    "s_mpd":   ("s.PD",     "s.VBP",    "VIN",      "VIN"),
    "s_mpdc":  ("s.VBP",    "s.VBPC",   "s.PD",     "VIN"),
    "s_mpn":   ("s.VBNC",   "s.VBP",    "VIN",      "VIN"),
    "s_mpc":   ("s.VBPC",   "s.VBPC",   "s.PCR",    "VIN"),
    "s_mps1":  ("s.PS",     "s.VBP",    "VIN",      "VIN"),
    "s_mps2":  ("s.PS",     "s.VBP",    "VIN",      "VIN"),
    "s_mpsc":  ("VCTRL",    "s.VBPC",   "s.PS",     "VIN"),
    "s_mls":   ("VG",       "VG",       "VCTRL",    "VCTRL"),
    "f_mnd":   ("IBN_FVF",  "IBN_FVF",  "VSS",      "VSS"),
    "f_m2r":   ("f.VB2",    "f.VB2",    "f.XR",     "VSS"),
    "f_mnc":   ("f.VBPC",   "IBN_FVF",  "VSS",      "VSS"),
    "f_mb":    ("X",        "IBN_FVF",  "VSS",      "VSS"),
    "f_m2":    ("Y",        "f.VB2",    "X",        "VSS"),
    "f_mnd2":  ("f.ND",     "f.ND",     "VSS",      "VSS"),
    "f_mni":   ("f.QH",     "f.ND",     "VSS",      "VSS"),
    "f_mrs":   ("f.VBH",    "IBN_FVF",  "VSS",      "VSS"),
    "f_md":    ("f.PD",     "f.PD",     "f.SD",     "VSS"),
    "f_mpd1":  ("Y",        "f.PD",     "VSS",      "VSS"),
    "f_mxd":   ("X",        "X",        "VSS",      "VSS"),
    "f_mxc":   ("VOUT",     "X",        "VSS",      "VSS"),
    "f_mxu":   ("f.PU",     "X",        "VSS",      "VSS"),
    "f_mpd":   ("IBP_FVF",  "IBP_FVF",  "VIN",      "VIN"),
    "f_mpb":   ("f.VB2",    "IBP_FVF",  "VIN",      "VIN"),
    "f_mpc":   ("f.VBPC",   "f.VBPC",   "f.PCR",    "VIN"),
    "f_mup":   ("f.UP",     "IBP_FVF",  "VIN",      "VIN"),
    "f_mupc":  ("Y",        "f.VBPC",   "f.UP",     "VIN"),
    "f_mp":    ("VOUT",     "Y",        "VIN",      "VIN"),
    "f_mz":    ("f.Z",      "Y",        "VIN",      "VIN"),
    "f_men":   ("Y",        "EN",       "VIN",      "VIN"),
    "f_mud":   ("f.PU",     "f.PU",     "VIN",      "VIN"),
    "f_mpu":   ("Y",        "f.PU",     "VIN",      "VIN"),
    "f_m1":    ("X",        "VG",       "VSENSE",   "VSENSE"),
    "f_m1b":   ("f.ND",     "f.GB",     "VSENSE",   "VSENSE"),
    "f_mcd":   ("f.QH",     "f.QH",     "VIN",      "VIN"),
    "f_msh":   ("f.QH",     "f.QF",     "VIN",      "VIN"),
    "f_mr1":   ("f.N1",     "f.N1",     "VIN",      "VIN"),
    "f_mcg":   ("f.PD",     "f.VBH",    "f.QH",     "VIN"),
    "f_mr2":   ("f.VBH",    "f.VBH",    "f.N1",     "VIN"),
    "dummy":   ("VSENSE",   "VSENSE",   "VSENSE",   "VSENSE"),
    "dummy_h": ("VIN",      "VIN",      "VIN",      "VIN"),
    "s_rnc":   ("s.NCR",    "s.NCS"),
    "s_rpc":   ("VIN",      "s.PCR"),
    "f_rx":    ("f.XR",     "VSS"),
    "f_rpc":   ("VIN",      "f.PCR"),
    "f_rgb":   ("VG",       "f.GB"),
    "f_rf":    ("f.QH",     "f.QF"),
    "f_rd":    ("f.SD",     "VSS"),
    "f_rz":    ("VIN",      "f.Z"),
    "f_cz1":   ("Y",        "f.Z"),
    "f_cz2":   ("Y",        "f.Z"),
    "f_cz3":   ("Y",        "f.Z"),
    "f_cz4":   ("Y",        "f.Z"),
    "s_cvg":   ("VG",       "VCTRL"),
    "f_cgb":   ("f.GB",     "VSS"),
    "f_cf":    ("f.QF",     "VIN"),
    "f_cbh":   ("f.VBH",    "VIN"),
    "f_cd":    ("f.ND",     "VSENSE"),
}

PORTS = ["VIN", "VSS", "VOUT", "VSENSE", "VCTRL", "EN", "IBN_SH", "IBN_FVF",
         "IBP_FVF", "X", "Y", "VG"]

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------

# Rows from the bottom. A group is one well (its net) or the substrate (None),
# and a placement (device, fingers) may draw part of a split device.
ROWS = [
    [(None, [("s_mns1", 1), ("s_mnd", 1), ("s_mns2", 1), ("s_mnp", 1),
             ("s_mnp", 1), ("s_mns2", 1), ("s_mnd", 1), ("s_mns1", 1),
             ("s_mnb", 1), ("s_mndc", 1), ("s_mnpc", 1), ("s_mnc", 1),
             ("s_mnsc", 1), ("s_mnen", 1), ("s_mst", 1)]),
     (None, ["s_rnc", "s_rpc", "f_rx", "f_rpc", "f_rgb", "f_rz"]),
     ("VIN", [("s_mps1", 1), ("s_mpd", 1), ("s_mps2", 1), ("s_mps2", 1),
              ("s_mpd", 1), ("s_mps1", 1), ("s_mpn", 1),
              ("s_mpdc", 1), ("s_mpc", 1), ("s_mpsc", 1), ("f_mpc", 1),
              ("f_mud", 1)])],
    [(None, [("f_mnc", 1), ("f_mb", 10), ("f_mnd", 1), ("f_mb", 10),
             ("f_m2", 2), ("f_mxd", 1), ("f_mxc", 8), ("f_mxu", 1),
             ("f_m2r", 1)]),
     ("VSENSE", [("dummy", 1), ("f_m1b", 2), ("f_m1", 10)]),
     ("VCTRL", [("s_mls", 1)]),
     ("VSENSE", [("f_m1", 10), ("dummy", 1)])],
    [("VIN", [("f_mp", 60), ("f_mupc", 8), ("f_mup", 4), ("f_mpd", 1),
              ("f_mpb", 1), ("f_mup", 4), ("f_mz", 1), ("f_men", 1),
              ("f_mpu", 2), ("dummy_h", 1), ("f_msh", 2), ("f_mcd", 1),
              ("f_msh", 2), ("dummy_h", 1), ("f_mr1", 1), ("f_mr2", 2),
              ("f_mcg", 1)]),
     (None, ["f_rf", ("f_mni", 3), ("f_mnd2", 1), ("f_mrs", 1), ("f_md", 1),
             ("f_mpd1", 2), "f_rd"])],
]

# C_Z as a 2 x 2 block, with the small plates below it beside the C_Z tails
MIM_PLACE = [("f_cz1", 0, 0), ("f_cz2", 1, 0), ("f_cz3", 0, 1), ("f_cz4", 1, 1)]
# plate, the C_Z tail it follows (None: the left edge)
MIM_BELOW = {"f_cbh": None, "s_cvg": 0, "f_cd": 0, "f_cgb": 1, "f_cf": 1}

# -----------------------------------------------------------------------------
# Drawing rules (um)
# -----------------------------------------------------------------------------

# Track widths. The pass device's 5 mA runs along VIN and VOUT: 3 um of
# Metal4 carries 6 mA at 105 C (IMAXM4 2 mA/um, SG13G2 Process
# Specification, 2.15); VOUT's track runs from the middle of the pass
# device's risers, so each side carries half.
WIDE       = {"VIN": 3.0, "VOUT": 2.0, "VSS": 1.0}
TRACK      = 0.3                                     # other tracks
LANE       = 0.24
TAP_TO_DEV = 2.0
DEV_GAP    = 1.0
WELL_GAP   = 2.2
SLOT_MIN   = 1.7
EDGE       = {"f.QH": -4, "f.PD": -3, "f.ND": -2, "f.QF": -1, "Y": 2}  # channel order

canvas = sg13.Canvas("dinlo_core")
rect, place, vias, stack = canvas.rect, canvas.place, canvas.vias, canvas.stack
snap = sg13.snap


# -----------------------------------------------------------------------------
# Lanes and channels
# -----------------------------------------------------------------------------

# A lane is a Metal3 riser from a terminal up to its net's track in the
# channel above the row: (x, width, net, y of its foot).
tracks = {}   # (channel, net) -> [y, width, x_min, x_max]


def lane(row_lanes, x, net, y, width=LANE):
    row_lanes.append((snap(x), width, net, y))


# -----------------------------------------------------------------------------
# Transistors
# -----------------------------------------------------------------------------

def mos(name, fingers, x, y, row_lanes):
    """One PCell with its gate strap and source and drain bars."""
    kind, width, _, length = MOS[name]
    drain, gate, source, _ = NETS[name]
    pitch = length + 0.38
    active = fingers * pitch + 0.3
    slot = max(active, SLOT_MIN)
    left = x + (slot - active) / 2
    place(kind, {"w": f"{width * fingers:.3f}u", "l": f"{length:.3f}u",
                 "ng": str(fingers)}, left, y)

    # gate strap
    poly_bottom, poly_top = y + width + 0.18, y + width + 0.62
    rect("GatPoly", left + 0.34, poly_bottom,
         left + 0.34 + (fingers - 1) * pitch + length, poly_top)
    for finger in range(fingers):
        centre = left + 0.34 + finger * pitch + length / 2
        rect("Cont", centre - 0.08, y + width + 0.32,
             centre + 0.08, y + width + 0.48)
    rect("Metal1", x, y + width + 0.25, x + slot, y + width + 0.55)

    # source and drain bars
    def bar(net):
        return min(max(width / 4, 0.3), 3.0) if net in WIDE else 0.5

    bars = {source: (y + 0.2, y + 0.2 + bar(source)),
            drain: (y + width - 0.2 - bar(drain), y + width - 0.2)}
    if source == drain:
        bars = {source: (y + 0.2, y + width - 0.2)}
    for column in range(fingers + 1):
        net = source if column % 2 == 0 else drain
        bottom, top_ = bars[net]
        centre = left + 0.15 + column * pitch
        vias("Via1", centre - 0.105, bottom + 0.05, centre + 0.105,
             top_ - 0.05)
    for net, (bottom, top_) in bars.items():
        rect("Metal2", x, bottom, x + slot, top_)

    # risers
    gate_y = y + width + 0.4
    if fingers > 8 and (source in WIDE or drain in WIDE):
        g = x + slot / 2
        lane(row_lanes, g, gate, gate_y)
        stack(["Via1", "Via2"], g, gate_y, LANE)
        step = 6.0
        for net, offset in ((source, 1.0), (drain, 4.0)):
            bottom, top_ = bars[net]
            if net not in WIDE:
                position = x + offset
                lane(row_lanes, position, net, bottom)
                vias("Via2", position - 0.12, bottom, position + 0.12, top_)
                continue
            for k in range(int(slot / step)):
                position = x + offset + k * step
                if abs(position - g) < 1.6 or position + 0.6 > x + slot:
                    continue
                lane(row_lanes, position, net, bottom, 1.0)
                vias("Via2", position - 0.5, bottom, position + 0.5, top_)
        return slot
    positions = {source: x + 0.3, drain: x + slot - 0.3}
    for net, position in positions.items():
        bottom, top_ = bars[net]
        lane(row_lanes, position, net, bottom)
        vias("Via2", position - 0.12, bottom, position + 0.12, top_)
    g = x + slot / 2
    if gate in positions and abs(positions[gate] - g) > 0.4:
        # gate already risen on its own source or drain lane
        rect("Metal2", min(g, positions[gate]) - 0.15, gate_y - 0.15,
             max(g, positions[gate]) + 0.15, gate_y + 0.15)
        vias("Via1", g - 0.15, gate_y - 0.15, g + 0.15, gate_y + 0.15)
        bottom, _ = bars[gate]
        rect("Metal2", positions[gate] - 0.15, bottom,
             positions[gate] + 0.15, gate_y + 0.15)
    else:
        lane(row_lanes, g, gate, gate_y)
        stack(["Via1", "Via2"], g, gate_y, LANE)
    return slot


# -----------------------------------------------------------------------------
# Resistors
# -----------------------------------------------------------------------------

def resistor(name, x, y, row_lanes):
    kind, width, length, segments = RES[name]
    first, last = NETS[name]
    piece = length / segments
    pitch = width + 1.0
    for k in range(segments):
        left = x + k * pitch
        place(kind, {"w": f"{width:.3f}u", "l": f"{piece:.3f}u", "b": "0"},
              left, y)
    def end(k, upper):
        centre = x + k * pitch + width / 2
        return centre, (y + piece + 0.28 if upper else y - 0.28)

    for k in range(segments - 1):
        upper = k % 2 == 0
        (x1, yy), (x2, _) = end(k, upper), end(k + 1, upper)
        rect("Metal1", x1, yy - 0.13, x2, yy + 0.13)
    for net, (centre, yy) in ((first, end(0, False)),
                              (last, end(segments - 1, segments % 2 == 1))):
        stack(["Via1", "Via2"], centre, yy, LANE)
        lane(row_lanes, centre, net, yy - 0.15)
    return (segments - 1) * pitch + width


# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------

def row(groups, y0, row_lanes):
    x = 0.0
    y_dev = y0 + TAP_TO_DEV
    row_top = 0.0
    for well, members in groups:
        start = x
        x += 1.4 if well else 3.0
        group_height = 0.0
        tgo = []
        for member in members:
            if isinstance(member, str):
                width = resistor(member, x, y_dev + 0.8, row_lanes)
                group_height = max(group_height,
                                   RES[member][2] / RES[member][3] + 2.0)
            else:
                name, fingers = member
                width = mos(name, fingers, x, y_dev, row_lanes)
                group_height = max(group_height, MOS[name][1] + 0.6)
                tgo.append((x, x + width))
            x += width + DEV_GAP
        x += (1.0 if well else 3.0) - DEV_GAP

        # well or substrate ties
        tap = "ntap1" if well else "ptap1"
        place(tap, {"w": f"{x - start - 1.4:.3f}u", "l": "1u"},
              start + 0.7, y0)
        net = well or "VSS"
        lane(row_lanes, start + 1.0, net, y0 + 0.5)
        vias("Via1", start + 0.8, y0 + 0.3, start + 1.2, y0 + 0.7)
        vias("Via2", start + 0.8, y0 + 0.3, start + 1.2, y0 + 0.7)
        top_ = y_dev + group_height + 0.7
        if well:
            rect("NWell", start, y0 - 0.7, x, top_)
        else:
            ring = y_dev + group_height + 0.5
            place("ptap1", {"w": f"{x - start - 1.4:.3f}u", "l": "1u"},
                  start + 0.7, ring)
            for side in (start + 0.7, x - 1.7):
                place("ptap1", {"w": "1u", "l": f"{ring - y0 - 1.0:.3f}u"},
                      side, y0 + 1.0)
                for joint in (y0 + 1.0, ring):
                    rect("Metal1", side + 0.08, joint - 0.5, side + 0.92,
                         joint + 0.5)
            top_ = ring + 1.0
        if tgo:
            rect("ThickGateOx", tgo[0][0] - 0.7, y_dev - 0.62,
                 tgo[-1][1] + 0.7, y_dev + group_height + 0.1)
        row_top = max(row_top, top_)
        x += WELL_GAP
    return row_top


def channel(index, bottom, row_lanes, extra_nets=()):
    """Give every net of the row below its own track, then draw the risers."""
    nets = []
    for _, _, net, _ in row_lanes:
        if net not in nets:
            nets.append(net)
    for net in extra_nets:
        if net not in nets:
            nets.append(net)

    # QH, PD, ND and QF go to the bottom edge of the channel and Y to the
    # top, with the other tracks between them. A droop detector's node beside Y
    # couples its swing back across the pull-down mirror, which earlier
    # turned the pull-down into a 17 MHz relaxation oscillation.
    nets.sort(key=lambda net: EDGE.get(net, 0))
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
# MIM capacitors
# -----------------------------------------------------------------------------

def mim_block(y0):
    """Plates above the top channel, with Metal5 tails down to its tracks."""
    tails = []   # (x, net, plate, y of the plate)
    gap = 3.0
    side = MIM["f_cz1"]
    span = 2 * side + gap
    y_block = y0 + 4.0 + max(MIM[name] for name in MIM_BELOW) + 6.0

    # C_Z, its plates joined on Metal5 and TopMetal1
    for name, column, line in MIM_PLACE:
        place("cmim", {"w": f"{side}u", "l": f"{side}u"},
              column * (side + gap), y_block + line * (side + gap))
    rect("Metal5", -0.6, y_block - 0.6, span + 0.6, y_block + span + 0.6)
    for line in range(2):
        yc = y_block + line * (side + gap) + side / 2
        rect("TopMetal1", side - 1.0, yc - 1.0, side + gap + 1.0, yc + 1.0)
    rect("TopMetal1", side / 2 - 1.0, y_block + side - 1.0, side / 2 + 1.0,
         y_block + side + gap + 1.0)
    tails.append((side / 2, "Y", "top", y_block))
    tails.append((side + gap + side / 2, "f.Z", "bottom", y_block))

    # C_VBH, C_VG, C_D, C_GB and C_F below it, each right of a C_Z tail or of the
    # plate before it
    right = 0.0
    for name, after in MIM_BELOW.items():
        plate = MIM[name]
        start = 2.0 if after is None else tails[after][0] + 4.0
        x = max(start, right + 4.0)
        right = x + plate
        place("cmim", {"w": f"{plate}u", "l": f"{plate}u"}, x, y0 + 4.0)
        topnet, bottomnet = NETS[name]
        tails.append((x + plate / 2 - 3.0, topnet, "top", y0 + 4.0))
        tails.append((x + plate / 2 + 3.0, bottomnet, "bottom", y0 + 4.0))

    for xc, net, plate, y_plate in tails:
        if plate == "top":
            rect("TopMetal1", xc - 1.0, y0 + 0.6, xc + 1.0, y_plate + 2.0)
            rect("Metal5", xc - 1.0, y0 + 0.6, xc + 1.0, y0 + 2.6)
            rect("TopVia1", xc - 0.21, y0 + 1.39, xc + 0.21, y0 + 1.81)
        else:
            rect("Metal5", xc - 1.0, y0 + 0.6, xc + 1.0, y_plate)
    return [tail[:3] for tail in tails]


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
    if set(MIM) != {name for name, _, _ in MIM_PLACE} | set(MIM_BELOW):
        raise SystemExit("MIM plates and their places differ")


def build():
    check_floorplan()
    y = 0.0
    for index, groups in enumerate(ROWS):
        row_lanes = []
        top_ = row(groups, y, row_lanes)
        last = index == len(ROWS) - 1
        mim_nets = (["Y", "f.Z", "VG", "VCTRL", "f.GB", "VSS", "f.QF", "VIN",
                     "f.VBH", "f.ND", "VSENSE"] if last else [])
        y = channel(index, top_ + 0.3, row_lanes, mim_nets) + 1.0

    # MIM tails land on the top channel
    top_channel = len(ROWS) - 1
    tails = mim_block(y)
    blocked = []
    for xc, net, _ in tails:
        track = tracks[(top_channel, net)]
        track[2] = xc if track[2] is None else min(track[2], xc)
        track[3] = xc if track[3] is None else max(track[3], xc)
        rect("Metal5", xc - 1.0, track[0] - track[1] / 2, xc + 1.0, y + 0.6)
        vias("Via4", xc - 1.0, track[0] - track[1] / 2, xc + 1.0,
             track[0] + track[1] / 2)
        blocked.append((xc - 1.0, xc + 1.0))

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
        xs = [s[2] for s in spots if s[2] is not None]
        start = statistics.median(xs)
        reach_top = used[-1] == top_channel
        for shift in range(400):
            for sign in (1, -1):
                xc = snap(start + sign * shift * 0.5)
                x1, x2 = xc - width / 2, xc + width / 2
                clash = any(x1 < b2 + 0.6 and x2 > b1 - 0.6 and
                            y1 < d2 + 0.6 and y2 > d1 - 0.6
                            for b1, b2, d1, d2 in columns)
                if reach_top:
                    clash = clash or any(x1 < b2 + 0.6 and x2 > b1 - 0.6
                                         for b1, b2 in blocked)
                if not clash:
                    break
            if not clash:
                break
        columns.append((x1, x2, y1, y2))
        rect("Metal5", x1, y1, x2, y2)
        for c, spot in zip(used, spots):
            vias("Via4", x1, spot[0] - spot[1] / 2, x2, spot[0] + spot[1] / 2)
            spot[2] = x1 if spot[2] is None else min(spot[2], x1)
            spot[3] = x2 if spot[3] is None else max(spot[3], x2)

    # tracks
    for (c, net), (yc, width, x1, x2) in tracks.items():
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
