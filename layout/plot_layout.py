# =============================================================================
# plot_layout.py  PNG of a GDS layout in the kit's layer colours
# =============================================================================

# klayout -zz -r layout/plot_layout.py -rd gds=GDS -rd png=PNG

import os
import sys

import pya

WIDTH = 1000
LAYERS = "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# Hidden layers
# Implant, well and text layers cover the devices and only blur the picture.
HIDDEN = {(14, 0), (31, 0), (189, 4), (8, 25), (10, 25), (30, 25), (50, 25)}


def fail(message):
    print(f"plot_layout: {message}", file=sys.stderr)
    sys.exit(1)


source = globals().get("gds")
target = globals().get("png")
if not source or not target:
    fail("give -rd gds=GDS -rd png=PNG")
if not os.path.isfile(source):
    fail(f"{source} is missing")

# View
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(source, 0)
view.load_layer_props(os.path.expandvars(LAYERS))
view.max_hier()

layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    if (props.source_layer, props.source_datatype) in HIDDEN:
        props.visible = False
        view.set_layer_properties(layer, props)
    layer.next()

# Image
box = view.active_cellview().layout().top_cell().dbbox()
height = round(WIDTH * box.height() / box.width())
view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
view.save_image(target, WIDTH, height)
print(f"wrote {target}, {WIDTH} x {height} pixels, {box.width():.1f} x {box.height():.1f} um")
