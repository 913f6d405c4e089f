"""Picture of the drawn prescaler: tspc_div2, quad_div2 and phase_mux side by side, in the kit's
layer colours, from the GDS that layout/prescaler.tcl writes (make layoutplot).

usage: python plot.py BUILD_LAYOUT_DIR OUT.png   (a Python with the klayout module)
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

CELLS = ["tspc_div2", "quad_div2", "phase_mux"]
GAP_UM = 3.0


def main(src, out):
    top_layout = db.Layout()
    top_layout.dbu = 0.001
    top = top_layout.create_cell("prescaler_cells")
    x = 0.0
    for name in CELLS:
        part = db.Layout()
        part.read(os.path.join(src, name + ".gds"))
        cell = part.cell(name)
        target = top_layout.create_cell(name)
        target.copy_tree(cell)
        box = target.dbbox()
        top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP_UM
    view = lay.LayoutView()
    view.load_layout_from_layout = None
    index = view.create_layout(True)
    view.cellview(index).layout().assign(top_layout)
    view.cellview(index).cell_name = "prescaler_cells"
    lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.save_image(out, 1200, 420)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
