# Layout pictures
import os

import klayout.db as db
import klayout.lay as lay

PROPERTIES = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0), (36, 0), (31, 0), (128, 0)}

for cell in ("ota1", "switchcap1"):
    view = lay.LayoutView()
    view.load_layout(f"build/layout/{cell}.gds", True)
    view.load_layer_props(PROPERTIES)
    view.max_hier()

    # show the main drawing layers only, without fill patterns
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
        layer.dither_pattern = 1
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    height = 900
    width = max(300, round(height * box.width() / box.height()))
    path = f"doc/layout_{cell}.png"
    view.save_image(path, width, height)
    print(f"wrote {path} ({os.path.getsize(path) // 1024} KB)")
