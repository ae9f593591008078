# ----------------------------------------------------------------------------
# layout_png.py   picture of the drawn pump core
# ----------------------------------------------------------------------------
# Run from the project root as: $PYTHON_EXE scripts/layout_png.py
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/tb_pump_core.gds"
PNG = "doc/tb_pump_core_layout.png"
HEIGHT = 1400

# ============================================================================
# Layers shown
# ============================================================================
# GDS layer, fill colour and stipple (0 solid, 1 hollow, 5 hatched); each
# layer is drawn over the ones listed before it
LAYERS = [
    ((64, 18), 0x8040c0, 1),   # deep n-well
    ((64, 20), 0x60a060, 1),   # n-well
    ((65, 20), 0x30c030, 0),   # diffusion
    ((65, 44), 0x208020, 0),   # tap
    ((66, 20), 0xd03030, 0),   # poly
    ((67, 20), 0x9090c0, 0),   # li
    ((68, 20), 0x3050e0, 0),   # met1
    ((69, 20), 0xd060d0, 0),   # met2
    ((70, 20), 0x60c8d0, 5),   # met3
    ((89, 44), 0xf08020, 5),   # MIM
    ((71, 20), 0xb0a020, 1),   # met4
    ((72, 20), 0x808080, 1),   # met5
]

# ============================================================================
# Picture
# ============================================================================
view = lay.LayoutView()
view.load_layout(GDS, False)
layout = view.cellview(0).layout()
top = layout.top_cells()[0]
view.clear_layers()
for (number, datatype), colour, stipple in LAYERS:
    node = lay.LayerPropertiesNode()
    node.source = f"{number}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = stipple
    node.transparent = True
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

box = top.dbbox()
width = int(HEIGHT * box.width() / box.height())
view.save_image_with_options(PNG, width, HEIGHT, 0, 0, 0, box, False)
print(f"wrote {PNG}, {width} x {HEIGHT}, core {box.width():.1f} x {box.height():.1f} um", file=sys.stderr)
