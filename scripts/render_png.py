"""Render a GDS cell to PNG with the kit's layer colours (klayout -zz -r this -rd ...).

Usage: klayout -zz -r scripts/render_png.py -rd gds=X.gds -rd cell=NAME -rd out=X.png [-rd width=800]
"""
import os
import pya

lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout",
                   "tech", "sg13g2.lyp")
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
ly = view.cellview(0).layout()
view.select_cell(ly.cell(cell).cell_index(), 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
w = int(globals().get("width", 800))
bb = ly.cell(cell).dbbox()
view.save_image(out, w, max(200, int(w * bb.height() / max(bb.width(), 1e-9))))
