# ---------------------------------------------------------------------
# snapshot.py  PNG view of a drawn cell
# ---------------------------------------------------------------------
import os
import sys

import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("usage: snapshot.py CELL.gds OUT.png")
gds, png = sys.argv[1:]
if not os.path.isfile(gds):
    sys.exit(f"snapshot: no layout {gds}")

view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()

# the PNG is kept small for the documents
box = view.active_cellview().cell.dbbox()
height = 900
width = max(200, int(height * box.width() / box.height()))
view.save_image(png, width, height)
