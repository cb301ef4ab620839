"""doc/plots/mux16_layout.png: the drawn multiplexer, a few layers in plain colours.
Run with $PYTHON_EXE (it has the klayout module) after layout/tapir_mux16.py."""
import os
import klayout.lay as lay

# layer, colour, name: drawn bottom up so that the devices stay readable under the lines
LAYERS = [((64, 20), 0xb0d8b0, "nwell"), ((65, 20), 0x30a030, "diff"), ((65, 44), 0x205020, "tap"),
          ((66, 20), 0xd03030, "poly"), ((67, 20), 0x9a6acd, "li1"), ((68, 20), 0x3060e0, "met1"),
          ((69, 20), 0xe0a020, "met2"), ((70, 20), 0x20b0c0, "met3")]

view = lay.LayoutView()
view.load_layout("build/gds/tapir_mux16.gds")
view.max_hier()
view.clear_layers()
for (l, d), colour, name in LAYERS:
    p = lay.LayerPropertiesNode()
    p.source = "%d/%d@1" % (l, d)
    p.name = name
    p.fill_color = p.frame_color = colour
    p.dither_pattern = 0 if name == "nwell" else 1
    p.transparent = name in ("met2", "met3")
    view.insert_layer(view.end_layers(), p)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
os.makedirs("doc/plots", exist_ok=True)
view.save_image("doc/plots/mux16_layout.png", 700, 135)
print("wrote doc/plots/mux16_layout.png")
