"""Write a PNG of a layout with the kit's layer colours."""
import os

import pya

# Read the arguments of klayout -rd
gds = globals()["gds"]
png = globals()["png"]
width = int(globals().get("width", "900"))

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

# Keep the cell's aspect
box = view.active_cellview().cell.dbbox()
height = max(200, int(width * box.height() / box.width()))
view.save_image(png, width, height)
print(f"snapshot: {png} ({width} x {height}) from {gds}")
