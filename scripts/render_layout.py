# Layout pictures of the drawn cells

import os
import sys

import klayout.lay as lay

pdk = os.environ["PDK_ROOT"]
layers = os.path.join(pdk, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
cells = sys.argv[1:]
if not cells:
    sys.exit("render_layout: name the cells to render")

for cell in cells:
    gds = os.path.join("build", "layout", cell + ".gds")
    png = os.path.join("doc", "img", "layout_" + cell + ".png")
    if not os.path.isfile(gds):
        sys.exit("render_layout: no layout " + gds)
    print("render_layout: " + gds + " to " + png)

    # draw every layer of the kit's palette, fitted to the cell
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 640, 640)
