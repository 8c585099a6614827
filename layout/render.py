# Layout picture for the documentation

import sys

import klayout.db as db
import klayout.lay as lay

# colours and fills of the layers shown, bottom to top
# The plates and MIMs are filled and the thin metals drawn as outlines, so the tank buses stand out.
# The third entry is KLayout's dither pattern index, 1 being an outline.
LAYERS = [((1, 0), "#2e8b57", 1), ((5, 0), "#d62728", 1), ((8, 0), "#1f77b4", 1), ((10, 0), "#9467bd", 1),
          ((30, 0), "#e377c2", 1), ((50, 0), "#ff7f0e", 1), ((67, 0), "#17becf", 1), ((36, 0), "#bcbd22", 2),
          ((126, 0), "#4a6fa5", 5), ((134, 0), "#8c564b", 8)]

source, target = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(source, False)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.clear_layers()
for (layer, datatype), colour, pattern in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = int(colour[1:], 16)
    props.frame_color = int(colour[1:], 16)
    props.dither_pattern = pattern
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
view.save_image(target, 1600, 410)
print(f"render: {target}")
