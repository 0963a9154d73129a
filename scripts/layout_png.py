#!/usr/bin/env python3
# =============================================================================
# layout_png.py             PNG view of a drawn leaf or of the macro
# =============================================================================

import sys

import klayout.db as db
import klayout.lay as lay

SOURCE = sys.argv[1] if len(sys.argv) > 1 else "build/gds/dinlo_core.gds"
TARGET = sys.argv[2] if len(sys.argv) > 2 else "doc/dinlo_core_layout.png"

# -----------------------------------------------------------------------------
# Layers shown
# -----------------------------------------------------------------------------

# layer, datatype, colour, stipple
SHOWN = [
    (31,  0, 0xc8c850, 9),    # NWell
    (1,   0, 0x00b000, 0),    # Activ
    (5,   0, 0xd00000, 0),    # GatPoly
    (128, 0, 0x804000, 0),    # PolyRes
    (8,   0, 0x0040ff, 5),    # Metal1
    (10,  0, 0xb000b0, 5),    # Metal2
    (30,  0, 0x00a0a0, 0),    # Metal3
    (50,  0, 0xe07000, 0),    # Metal4
    (67,  0, 0x606060, 9),    # Metal5
    (36,  0, 0xffd000, 9),    # MIM
    (126, 0, 0x8080ff, 13),   # TopMetal1
    (134, 0, 0xff4040, 0),    # TopMetal2, the macro's pins
]

# -----------------------------------------------------------------------------
# Render
# -----------------------------------------------------------------------------

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(SOURCE, True)
view.max_hier()
view.clear_layers()
for number, datatype, colour, stipple in SHOWN:
    layer = lay.LayerPropertiesNode()
    layer.source = f"{number}/{datatype}@1"
    layer.fill_color = colour
    layer.frame_color = colour
    layer.dither_pattern = stipple
    view.insert_layer(view.end_layers(), layer)
view.zoom_fit()
box = view.cellview(index).cell.dbbox()
height = 900
width = int(height * box.width() / box.height()) + 20
view.save_image_with_options(TARGET, width, height, 0, 0, 0, db.DBox(), False)
