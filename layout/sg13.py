# =============================================================================
# sg13.py                   Drawing primitives on the SG13G2 kit
# =============================================================================

import atexit
import os
import shutil
import sys
import tempfile

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [KIT, KIT + "/pycell4klayout-api/source/python"]

# The kit's PCell library writes its preprocessed modules under fixed names
# in the temporary folder and removes them again, so draws that run side by
# side (the planted faults) break each other. Each draw gets its own folder.
tempfile.tempdir = tempfile.mkdtemp(prefix="sg13-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

# -----------------------------------------------------------------------------
# Layers and rules (um)
# -----------------------------------------------------------------------------

GRID      = 0.005
VIA       = 0.19
VIA_PITCH = 0.48

L = {name: (number, 0) for name, number in [
    ("Activ", 1), ("GatPoly", 5), ("Cont", 6), ("Metal1", 8), ("Metal2", 10),
    ("pSD", 14), ("Via1", 19), ("Via2", 29), ("Metal3", 30), ("NWell", 31),
    ("ThickGateOx", 44), ("Via3", 49), ("Metal4", 50), ("Via4", 66),
    ("Metal5", 67), ("TopVia1", 125), ("TopMetal1", 126), ("TopVia2", 133),
    ("TopMetal2", 134)]}
METAL_BELOW = {"Via1": "Metal1", "Via2": "Metal2", "Via3": "Metal3",
               "Via4": "Metal4"}
METAL_ABOVE = {"Via1": "Metal2", "Via2": "Metal3", "Via3": "Metal4",
               "Via4": "Metal5"}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2),
       "Metal4": (50, 2), "Metal5": (67, 2), "TopMetal1": (126, 2),
       "TopMetal2": (134, 2)}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25),
        "Metal4": (50, 25), "Metal5": (67, 25), "TopMetal1": (126, 25),
        "TopMetal2": (134, 25)}


def snap(value):
    return round(value / GRID) * GRID


# -----------------------------------------------------------------------------
# Canvas
# -----------------------------------------------------------------------------

class Canvas:
    """One top cell, with the kit's PCells placed into it."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def rect(self, layer, x1, y1, x2, y2):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                      snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.layout.layer(*L[layer])).insert(box)

    def place(self, pcell, params, x, y):
        cell = self.layout.create_cell(pcell, "SG13_dev", params)
        self.top.insert(db.DCellInstArray(cell.cell_index(),
                                          db.DTrans(snap(x), snap(y))))
        return cell

    def vias(self, via, x1, y1, x2, y2):
        """Fill a rectangle with vias and cover it on both metals."""
        span_x, span_y = x2 - x1 - 0.1, y2 - y1 - 0.1
        count_x = max(1, int((span_x - VIA) / VIA_PITCH) + 1)
        count_y = max(1, int((span_y - VIA) / VIA_PITCH) + 1)
        x0 = (x1 + x2) / 2 - ((count_x - 1) * VIA_PITCH + VIA) / 2
        y0 = (y1 + y2) / 2 - ((count_y - 1) * VIA_PITCH + VIA) / 2
        for i in range(count_x):
            for j in range(count_y):
                left, bottom = x0 + i * VIA_PITCH, y0 + j * VIA_PITCH
                self.rect(via, left, bottom, left + VIA, bottom + VIA)
        for metal in (METAL_BELOW[via], METAL_ABOVE[via]):
            self.rect(metal, min(x1, x0 - 0.05), min(y1, y0 - 0.05),
                      max(x2, x0 + (count_x - 1) * VIA_PITCH + VIA + 0.05),
                      max(y2, y0 + (count_y - 1) * VIA_PITCH + VIA + 0.05))

    def stack(self, vias_from, x, y, width):
        """Vias from Metal1 or Metal2 up to Metal3 over a square at (x, y)."""
        half = max(width, 0.3) / 2
        for via in vias_from:
            self.vias(via, x - half, y - half, x + half, y + half)
        self.rect("Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)  # M2.d area

    def pin(self, net, metal, x1, y1, x2, y2):
        """A port: its pin shape and its label, on the net's own metal."""
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                      snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.layout.layer(*PIN[metal])).insert(box)
        self.top.shapes(self.layout.layer(*TEXT[metal])).insert(
            db.DText(net, db.DTrans(box.center().x, box.center().y)))

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)
        box = self.top.dbbox()
        print(f"{self.top.name}: {box.width():.1f} x {box.height():.1f} um, "
              f"{path}")
