"""doc/plots/CELL_layout.png: a drawn block, a few layers in plain colours.
    $PYTHON_EXE layout/plot_layout.py cdac|mux16
Run with $PYTHON_EXE (it has the klayout module) after the block's gdstk script."""
import os
import sys
import klayout.lay as lay

# layer, colour, name: drawn bottom up so that the plates and devices stay readable
LAYERS = [((64, 20), 0xb0d8b0, "nwell"), ((65, 20), 0x30a030, "diff"), ((65, 44), 0x205020, "tap"),
          ((66, 20), 0xd03030, "poly"), ((67, 20), 0x9a6acd, "li1"), ((68, 20), 0x3060e0, "met1"),
          ((69, 20), 0xe0a020, "met2"), ((70, 20), 0x20b0c0, "met3"), ((89, 44), 0x806040, "capm"),
          ((71, 20), 0xe040a0, "met4")]
# each block: its cell, image size, and the layers drawn transparent and solid (met3 is
# the DAC core's shield, drawn solid there; the multiplexer's risers, transparent)
BLOCKS = {"cdac": ("tapir_cdac", (700, 1000), ("met4", "capm", "met2"), ("nwell", "met3")),
          "mux16": ("tapir_mux16", (700, 135), ("met2", "met3"), ("nwell",))}

block = sys.argv[1] if len(sys.argv) == 2 else None
if block not in BLOCKS:
    sys.exit("usage: plot_layout.py " + "|".join(BLOCKS))
cell, (width, height), transparent, solid = BLOCKS[block]
view = lay.LayoutView()
view.load_layout("build/gds/%s.gds" % cell)
view.max_hier()
view.clear_layers()
for (l, d), colour, name in LAYERS:
    p = lay.LayerPropertiesNode()
    p.source = "%d/%d@1" % (l, d)
    p.name = name
    p.fill_color = p.frame_color = colour
    p.dither_pattern = 0 if name in solid else 1
    p.transparent = name in transparent
    view.insert_layer(view.end_layers(), p)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
os.makedirs("doc/plots", exist_ok=True)
out = "doc/plots/%s_layout.png" % block
view.save_image(out, width, height)
print("wrote " + out)
