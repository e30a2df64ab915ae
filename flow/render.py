import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 900

# ROUTING LAYERS OF SKY130 (GDS layer, datatype 20 for drawing)
# met1 is left out because the rows' power rails and short hops fill it solid at this scale, and the
# power straps of met4 and met5 are drawn hollow so that the signal routing under them shows.
routing = [
    ("met2", 69, "#2060c0", 0),
    ("met3", 70, "#20a040", 0),
    ("met4", 71, "#d08020", 2),
    ("met5", 72, "#a02090", 2),
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.set_config("inst-visible", "false")
index = view.load_layout(gds, False)
layout = view.cellview(index).layout()
view.clear_layers()
for name, number, color, pattern in routing:
    node = lay.LayerPropertiesNode()
    node.source = f"{number}/20"
    node.name = name
    node.fill_color = int(color[1:], 16)
    node.frame_color = int(color[1:], 16)
    node.dither_pattern = pattern
    node.width = 0
    view.insert_layer(view.end_layers(), node)

# Only the top cell's shapes, so the routing shows and the cells' insides do not.
view.min_hier_levels = 0
view.max_hier_levels = 1
extent = layout.top_cell().dbbox().enlarged(1, 1)
view.zoom_box(extent)
height = int(width * extent.height() / extent.width())
view.save_image(png, width, height)
