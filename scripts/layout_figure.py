# Layout figure of the first integrator

import os

import pya

# Place the drawn cells side by side in one layout
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("integrator1_overview")
x = 0
for path in cells.split():
    source = pya.Layout()
    source.read(path)
    cell = layout.create_cell(source.top_cell().name)
    cell.copy_tree(source.top_cell())
    box = cell.bbox()
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x - box.left, -box.bottom)))
    x += box.width() + 20000
    print(f"layout_figure: placed {cell.name}")

# Draw with the kit's layer colours on white
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.create_layout(False)
view.cellview(index).layout().assign(layout)
view.select_cell(view.cellview(index).layout().cell("integrator1_overview").cell_index(), index)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, int(width), int(height))
print(f"layout_figure: wrote {png}")
