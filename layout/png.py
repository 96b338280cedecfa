# Picture of the drawn core for the layout note.
# Run: klayout -zz -rd gds=... -rd png=... -r layout/png.py
import os
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
layer_props = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.load_layer_props(layer_props)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.save_image(png, 900, 900)
