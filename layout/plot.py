# generates doc/core_layout.png from the GDS in build/layout: klayout -zz -r layout/plot.py
import os
import pya

cells = ["replica_col", "se_gen", "sense_amp", "precharge"]
layout = pya.Layout()
for cell in cells:
    layout.read(os.path.join("build", "layout", cell + ".gds"))

# one top cell with the blocks side by side
top = layout.create_cell("core")
x = 0.0
for cell in cells:
    child = layout.cell(cell)
    if child is None:
        raise SystemExit(f"no cell {cell} in build/layout")
    box = child.dbbox()
    top.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(x - box.left, -box.bottom)))
    x += box.width() + 4.0

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(os.path.join("build", "layout", "replica_col.gds"), True)
view.cellview(index).layout().assign(layout)
view.select_cell(layout.cell("core").cell_index(), index)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(os.path.join("doc", "core_layout.png"), 1600, 420)
