# Layout snapshot

import os
import klayout.lay as lay

gds = globals().get("gds", "build/layout/tune_bank.gds")
png = globals().get("png", "doc/tune_bank.png")
width = int(globals().get("width", 800))
height = int(globals().get("height", 800))
layer_file = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

# Show every level so that the PCells' own shapes are drawn
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layer_file)
view.max_hier()
view.zoom_fit()

print(f"writing {png}")
view.save_image(png, width, height)
