# Layout snapshot

import pya

# Render the whole hierarchy
print(f"reading {source}")
view = pya.LayoutView()
view.load_layout(source, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(target, int(width), int(height))
print(f"wrote {target}")
