# ring layout picture: KLayout in batch with the kit's layer colours
import os
import sys

import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("usage: ring_png.py RING.gds OUT.png")
gds, png = sys.argv[1:]
if not os.path.isfile(gds):
    sys.exit(f"ring_png.py: no layout at {gds}; run make layout first")

properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()

# wells, diffusion, poly and the metals that carry the ring; markers and implants only hide them
shown = {"nwell", "diff", "tap", "poly", "li1", "met1", "met2", "met3"}
for layer in view.each_layer():
    name = layer.name.split(" ")[0]
    layer.visible = name.split(".")[0] in shown and name.endswith(".drawing")

box = view.active_cellview().cell.dbbox()
width = 700
view.save_image(png, width, round(width * box.height() / box.width()))
print(f"wrote {png}, {os.path.getsize(png)} bytes")
