# Render a layout to PNG (KLayout Python, run with klayout -zz -r render.py -rd gds=.. -rd out=.. [-rd w=800])
import pya
gds, out = gds, out  # noqa: F821  (set by -rd)
width = int(globals().get("w", "900"))
import os
view = pya.LayoutView()
view.load_layout(gds, 0)
lyp = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
bb = view.active_cellview().cell.dbbox()
h = int(width * bb.height() / max(bb.width(), 1e-3))
tmp = out + ".tmp.png"
view.save_image(tmp, width, max(h, 100))
os.replace(tmp, out)
