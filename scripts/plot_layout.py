# Generates doc/ea_core_layout.png, a plot of the amplifier core's GDS
"""Plot the drawn layers of a GDS top cell to a small PNG.

Usage: $PYTHON_EXE scripts/plot_layout.py build/layout/ea_core.gds doc/ea_core_layout.png
"""
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, fill colour and dither pattern, from the bottom up
LAYERS = [
    ((31, 0), 0x80C080, 9),   # NWell
    ((1, 0), 0x30A030, 0),    # Activ
    ((5, 0), 0xD03030, 0),    # GatPoly
    ((128, 0), 0xE08040, 0),  # PolyRes
    ((8, 0), 0x3060D0, 5),    # Metal1
    ((10, 0), 0xC0A020, 5),   # Metal2
    ((30, 0), 0x20A0A0, 5),   # Metal3
    ((50, 0), 0xA040C0, 5),   # Metal4
    ((67, 0), 0x906030, 5),   # Metal5
    ((36, 0), 0x404040, 1),   # MIM
    ((126, 0), 0x707070, 13), # TopMetal1
]

gds, png = sys.argv[1], sys.argv[2]
print(f"plot_layout: reading {gds}")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
view.max_hier()

# show only the listed layers, in their own colours
layout = view.cellview(index).layout()
view.clear_layers()
for (number, datatype), colour, dither in LAYERS:
    if layout.find_layer(number, datatype) is None:
        continue
    props = lay.LayerPropertiesNode()
    props.source = f"{number}/{datatype}@{index + 1}"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = dither
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()

# write a small image
view.save_image_with_options(png, 1000, 560, 1, 1, 0, db.DBox(), False)
print(f"plot_layout: wrote {png}")
