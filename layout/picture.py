# ==============================================================================
# picture.py  PNG of the drawn buffer and boost
# ==============================================================================
import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS_DIR, PICTURE = sys.argv[1], sys.argv[2]
CELLS = ["tachy_buffer", "tachy_boost"]
SHOWN = [
    # layer     colour     pattern
    ((31, 0),   0xc0c0c0,  2),     # NWell
    ((1, 0),    0x00cc66,  1),     # Activ
    ((128, 0),  0x996633,  1),     # PolyRes
    ((5, 0),    0xff3333,  1),     # GatPoly
    ((8, 0),    0x3366ff,  5),     # Metal1
    ((10, 0),   0xcc33cc,  9),     # Metal2
    ((30, 0),   0xff9900,  9),     # Metal3
    ((36, 0),   0x663399,  14),    # MIM
    ((126, 0),  0x333333,  1),     # TopMetal1
]

# both cells side by side in one layout
both = db.Layout()
both.dbu = 0.001
top = both.create_cell("layout")
x = 0
for name in CELLS:
    part = db.Layout()
    part.read(os.path.join(GDS_DIR, f"{name}.gds"))
    cell = both.create_cell(name)
    cell.copy_tree(part.top_cell())
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - cell.bbox().left, -cell.bbox().bottom)))
    x += cell.bbox().width() + 10000
path = os.path.join(GDS_DIR, "layout_picture.gds")
both.write(path)

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(path, False)
for (number, datatype), colour, pattern in SHOWN:
    node = lay.LayerPropertiesNode()
    node.source = f"{number}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = pattern
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.zoom_fit()
view.save_image_with_options(PICTURE, 1400, 620, 0, 0, 0, db.DBox(), True)
