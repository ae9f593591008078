# ----------------------------------------------------------------------------
# blocks_png.py   picture of the drawn blocks side by side
# ----------------------------------------------------------------------------
# Run from the project root as: $PYTHON_EXE scripts/blocks_png.py
import os
import sys

import klayout.db as db
import klayout.lay as lay

BLOCKS = ["tb_pump_core", "tb_railcap", "tb_divider", "tb_comp", "tb_bias", "tb_sink",
          "tb_discharge"]
PNG = "doc/blocks_layout.png"
HEIGHT = 700
GAP = 40.0

# GDS layer, fill colour and stipple, drawn in this order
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
    ((97, 44), 0xc0a000, 5),   # second MIM
    ((71, 20), 0xb0a020, 1),   # met4
    ((72, 20), 0x808080, 1),   # met5
    ((235, 0), 0x000000, 0),   # names
]

# ============================================================================
# Sheet
# ============================================================================
# Every block is copied into one layout, bottoms aligned, with its name
# written under it.
sheet = db.Layout()
sheet.dbu = 0.005
top = sheet.create_cell("blocks")
names = sheet.layer(235, 0)
x = 0.0
for block in BLOCKS:
    path = f"build/layout/{block}.gds"
    if not os.path.exists(path):
        sys.exit(f"blocks_png: no {path}; run make layout first")
    source = db.Layout()
    source.read(path)
    cell = source.cell(block)
    if cell is None:
        sys.exit(f"blocks_png: {path} has no cell {block}")
    target = sheet.create_cell(block)
    target.copy_tree(cell)
    box = target.dbbox()
    shift = db.DCplxTrans(1.0, 0, False, x - box.left, -box.bottom)
    top.insert(db.DCellInstArray(target.cell_index(), shift))
    top.shapes(names).insert(db.DText(block, db.DTrans(db.DVector(x, -25.0))))
    x += box.width() + GAP

# ============================================================================
# Picture
# ============================================================================
view = lay.LayoutView()
index = view.create_layout(False)
view.cellview(index).layout().assign(sheet)
view.select_cell(view.cellview(index).layout().cell("blocks").cell_index(), index)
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
view.set_config("text-visible", "true")
view.set_config("default-text-size", "30")
view.zoom_fit()

box = view.cellview(index).layout().cell("blocks").dbbox().enlarged(80.0, 40.0)
width = int(HEIGHT * box.width() / box.height())
view.save_image_with_options(PNG, width, HEIGHT, 0, 0, 0, box, False)
print(f"wrote {PNG}, {width} x {HEIGHT}, {box.width():.0f} x {box.height():.0f} um", file=sys.stderr)
