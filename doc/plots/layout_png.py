"""Render build/layout/int1.gds to doc/plots/int1_layout.png with KLayout's layout view."""
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1:3] if len(sys.argv) > 2 else ("build/layout/int1.gds", "doc/plots/int1_layout.png")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1400, 420)
print(f"wrote {png}")
