# klayout -zz -r scripts/layout_png.py -rd gds=GDS -rd png=PNG -rd width=W -rd height=H
import os
import pya

layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.load_layer_props(layers)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, int(width), int(height))
if not os.path.getsize(png):
    raise SystemExit("no image written to " + png)
