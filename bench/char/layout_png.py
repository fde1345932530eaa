# PNG of a cell's layout: klayout -zz -rd gds=G -rd out=PNG -r bench/char/layout_png.py (KLAYOUT_PATH set to
# the kit's klayout folder, so the layer properties of sg13g2 are found if present).
import os
import pya

gds, out = gds, out  # noqa: F821  (given with -rd)
view = pya.LayoutView()
view.load_layout(gds, True)
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(out, 1200, 900)
print(f"layout_png: wrote {out}")
