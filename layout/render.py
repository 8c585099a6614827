# Layout picture for the documentation

import sys

import klayout.db as db
import klayout.lay as lay

# colours of the layers shown, bottom to top
LAYERS = [((1, 0), "#2e8b57"), ((5, 0), "#d62728"), ((8, 0), "#1f77b4"), ((10, 0), "#9467bd"),
          ((30, 0), "#e377c2"), ((50, 0), "#ff7f0e"), ((67, 0), "#17becf"), ((36, 0), "#bcbd22"),
          ((126, 0), "#7f7f7f"), ((134, 0), "#8c564b")]

source, target = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(source, False)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.clear_layers()
for (layer, datatype), colour in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = int(colour[1:], 16)
    props.frame_color = int(colour[1:], 16)
    props.dither_pattern = 1
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
view.save_image(target, 1600, 410)
print(f"render: {target}")
