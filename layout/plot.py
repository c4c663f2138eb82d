# ------------------------------------------------------------
# plot.py  picture of the drawn core
# ------------------------------------------------------------
import os
import sys

import klayout.db as db
import klayout.lay as lay

CELLS = ["sensor_front", "sensor_output", "hysteretic_comparator"]
GAP_UM = 10.0


def main(folder, target):
    core = db.Layout()
    core.dbu = 0.005
    top = core.create_cell("core")
    x = 0.0
    for name in CELLS:
        part = db.Layout()
        part.read(os.path.join(folder, name + ".gds"))
        source = part.cell(name)
        cell = core.create_cell(name)
        cell.copy_tree(source)
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.top)))
        x += box.width() + GAP_UM

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.show_layout(core, False)
    view.active_cellview().cell = top
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, 1400, 700)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
