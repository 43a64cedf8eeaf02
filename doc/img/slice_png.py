# ---------------------------------------------------------------------------
# slice_png.py  picture of the drawn slice for the documents
# ---------------------------------------------------------------------------
# Run: $PYTHON_EXE doc/img/slice_png.py (from the project root, after make layout)

import os

import pya

SOURCE   = "build/layout/slice.gds"
TARGET   = "doc/img/slice.png"
PIECES   = 3
GAP      = 1.5
HEIGHT   = 720
LAYERS   = ["64/20", "65/20", "66/20", "66/44", "67/20", "67/44", "68/20", "68/44", "69/20", "70/20", "71/20"]

# The slice is fifteen times taller than wide, so it is cut into pieces of
# equal height that stand side by side, bottom piece on the left.
layout = pya.Layout()
layout.read(SOURCE)
slice_cell = layout.cell("slice")
bounds = slice_cell.bbox()
step = (bounds.height() + PIECES - 1) // PIECES
gap = int(GAP / layout.dbu)

top = layout.create_cell("slice_pieces")
for index in range(PIECES):
    box = pya.Box(bounds.left, bounds.bottom + index * step, bounds.right, bounds.bottom + (index + 1) * step)
    piece = layout.clip(slice_cell.cell_index(), box)
    shift = pya.Trans(index * (bounds.width() + gap) - bounds.left, -(bounds.bottom + index * step))
    top.insert(pya.CellInstArray(piece, shift))

# drawn layers only, in the kit's colours
view = pya.LayoutView()
index = view.create_layout(False)
view.active_cellview().layout().assign(layout)
view.active_cellview().cell = view.active_cellview().layout().cell("slice_pieces")
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
shown = {tuple(int(part) for part in name.split("/")) for name in LAYERS}
cursor = view.begin_layers()
while not cursor.at_end():
    props = cursor.current()
    props.visible = (props.source_layer, props.source_datatype) in shown
    view.set_layer_properties(cursor, props)
    cursor.next()
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()

box = top.dbbox()
width = int(HEIGHT * box.width() / box.height())
view.save_image(TARGET, width, HEIGHT)
print(f"{TARGET}: {width} x {HEIGHT} pixels")
